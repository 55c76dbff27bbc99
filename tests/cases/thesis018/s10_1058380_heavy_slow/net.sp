* Case thesis018/s10_1058380_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.08623e-15
c2 net_1 0 3.01808e-15
c3 sink1_B1 0 1.86402e-15
c4 net_2 0 7.28358e-15
c5 sink2_B 0 3.14677e-15
c6 net_3 0 1.19193e-14
c7 sink3_A 0 2.81914e-15
c8 net_4 0 3.07961e-15
c9 sink4_A 0 1.15938e-15
c10 net_5 0 4.07443e-15
c11 sink5_A 0 1.31232e-15
c12 net_6 0 5.60971e-15
c13 sink6_A 0 2.15699e-15
c14 net_7 0 5.34051e-15
c15 sink7_A2 0 2.28016e-15
c16 net_8 0 3.68469e-15
c17 sink8_A1 0 2.76501e-15
c18 net_9 0 2.54277e-15
c19 sink9_A 0 1.26401e-15
c20 net_10 0 3.30181e-15
c21 sink10_B1 0 2.36103e-15
r1 driver_Y net_1 1.98954
r2 net_1 sink1_B1 3.21348
r3 driver_Y net_2 2.05254
r4 net_2 sink2_B 5.42488
r5 net_2 net_3 5.07911
r6 net_3 sink3_A 4.86005
r7 driver_Y net_4 3.31039
r8 net_4 sink4_A 1.99871
r9 driver_Y net_5 3.13989
r10 net_5 sink5_A 2.26238
r11 net_3 net_6 5.95232
r12 net_6 sink6_A 3.71854
r13 net_3 net_7 3.07136
r14 net_7 sink7_A2 3.93088
r15 net_3 net_8 1.58548
r16 net_8 sink8_A1 4.76673
r17 net_7 net_9 2.20453
r18 net_9 sink9_A 2.17909
r19 net_5 net_10 1.62184
r20 net_10 sink10_B1 4.0703
