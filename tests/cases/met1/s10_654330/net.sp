* Case met1/s10_654330: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.33684e-15
c2 net_1 0 1.18744e-15
c3 sink1_A 0 2.41344e-16
c4 net_2 0 6.59018e-16
c5 sink2_A 0 3.92838e-16
c6 net_3 0 5.71788e-16
c7 sink3_A 0 1.58888e-16
c8 net_4 0 6.44905e-16
c9 sink4_B 0 1.59399e-16
c10 net_5 0 1.25559e-15
c11 sink5_B 0 2.87397e-16
c12 net_6 0 5.90398e-16
c13 sink6_A1 0 3.01668e-16
c14 net_7 0 7.36077e-16
c15 sink7_A 0 1.6871e-16
c16 net_8 0 4.61193e-16
c17 sink8_A 0 1.6223e-16
c18 net_9 0 6.28326e-16
c19 sink9_B 0 1.85957e-16
c20 net_10 0 5.10488e-16
c21 sink10_B1 0 2.46461e-16
r1 driver_Y net_1 5.57295
r2 net_1 sink1_A 5.08564
r3 net_1 net_2 5.60898
r4 net_2 sink2_A 8.27792
r5 driver_Y net_3 8.70067
r6 net_3 sink3_A 3.34812
r7 driver_Y net_4 4.57479
r8 net_4 sink4_B 3.35888
r9 net_1 net_5 8.7542
r10 net_5 sink5_B 6.05607
r11 net_5 net_6 6.08414
r12 net_6 sink6_A1 6.35679
r13 net_4 net_7 5.65584
r14 net_7 sink7_A 3.55508
r15 net_7 net_8 6.29978
r16 net_8 sink8_A 3.41852
r17 driver_Y net_9 9.32167
r18 net_9 sink9_B 3.9185
r19 net_5 net_10 5.56361
r20 net_10 sink10_B1 5.19346
