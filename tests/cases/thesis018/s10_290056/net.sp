* Case thesis018/s10_290056: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.14478e-16
c2 net_1 0 1.57539e-15
c3 sink1_A 0 4.53183e-16
c4 net_2 0 1.26656e-15
c5 sink2_A2 0 2.03115e-16
c6 net_3 0 7.15409e-16
c7 sink3_A 0 3.46196e-16
c8 net_4 0 6.49398e-16
c9 sink4_A 0 2.01778e-16
c10 net_5 0 9.64569e-16
c11 sink5_A 0 2.8765e-16
c12 net_6 0 1.25696e-15
c13 sink6_B 0 2.67136e-16
c14 net_7 0 6.70017e-16
c15 sink7_A2 0 2.98852e-16
c16 net_8 0 6.70362e-16
c17 sink8_B1 0 3.91929e-16
c18 net_9 0 5.69463e-16
c19 sink9_A 0 3.68909e-16
c20 net_10 0 7.90093e-16
c21 sink10_A 0 2.92102e-16
r1 driver_Y net_1 0.740254
r2 net_1 sink1_A 0.781265
r3 net_1 net_2 0.848626
r4 net_2 sink2_A2 0.35016
r5 net_2 net_3 0.344835
r6 net_3 sink3_A 0.596825
r7 net_3 net_4 0.291669
r8 net_4 sink4_A 0.347855
r9 driver_Y net_5 0.319074
r10 net_5 sink5_A 0.495894
r11 net_5 net_6 0.847899
r12 net_6 sink6_B 0.460529
r13 net_2 net_7 0.639869
r14 net_7 sink7_A2 0.515206
r15 net_4 net_8 0.480005
r16 net_8 sink8_B1 0.675665
r17 net_1 net_9 0.345745
r18 net_9 sink9_A 0.63598
r19 net_6 net_10 0.858511
r20 net_10 sink10_A 0.503569
