* Case thesis018/s07_2066566_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.0978e-15
c2 net_1 0 6.21609e-15
c3 sink1_A 0 3.59107e-15
c4 net_2 0 1.34687e-14
c5 sink2_A 0 3.85605e-15
c6 net_3 0 3.58106e-15
c7 sink3_A1 0 1.50675e-15
c8 net_4 0 3.80629e-15
c9 sink4_B 0 2.3992e-15
c10 net_5 0 7.39393e-15
c11 sink5_B 0 1.38001e-15
c12 net_6 0 5.91476e-15
c13 sink6_A2 0 3.23281e-15
c14 net_7 0 4.5461e-15
c15 sink7_A1 0 3.07096e-15
r1 driver_Y net_1 4.5254
r2 net_1 sink1_A 6.19082
r3 driver_Y net_2 5.8588
r4 net_2 sink2_A 6.64764
r5 driver_Y net_3 3.576
r6 net_3 sink3_A1 2.59757
r7 net_2 net_4 2.42575
r8 net_4 sink4_B 4.1361
r9 net_2 net_5 5.74414
r10 net_5 sink5_B 2.37907
r11 net_5 net_6 4.62355
r12 net_6 sink6_A2 5.57319
r13 net_2 net_7 2.54308
r14 net_7 sink7_A1 5.29417
