* Case thesis018/s15_369246: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.89837e-15
c2 net_1 0 7.69613e-15
c3 sink1_A2 0 1.4811e-15
c4 net_2 0 6.90707e-15
c5 sink2_A 0 2.52656e-15
c6 net_3 0 8.68358e-15
c7 sink3_A1 0 3.36159e-15
c8 net_4 0 9.50962e-15
c9 sink4_A 0 3.13678e-15
c10 net_5 0 6.21802e-15
c11 sink5_A2 0 2.75846e-15
c12 net_6 0 6.47977e-15
c13 sink6_A 0 3.7241e-15
c14 net_7 0 7.51583e-15
c15 sink7_A 0 2.5888e-15
c16 net_8 0 3.98101e-15
c17 sink8_A 0 1.45527e-15
c18 net_9 0 5.3034e-15
c19 sink9_B 0 2.51812e-15
c20 net_10 0 5.90838e-15
c21 sink10_B 0 1.69539e-15
c22 net_11 0 2.74859e-15
c23 sink11_A 0 1.31963e-15
c24 net_12 0 6.45613e-15
c25 sink12_B 0 3.78507e-15
c26 net_13 0 3.63883e-15
c27 sink13_B 0 1.37022e-15
c28 net_14 0 3.65611e-15
c29 sink14_A 0 1.1593e-15
c30 net_15 0 5.86194e-15
c31 sink15_A1 0 2.7831e-15
r1 driver_Y net_1 3.11891
r2 net_1 sink1_A2 2.55334
r3 driver_Y net_2 2.96881
r4 net_2 sink2_A 4.35565
r5 driver_Y net_3 4.57006
r6 net_3 sink3_A1 5.79521
r7 net_1 net_4 2.28773
r8 net_4 sink4_A 5.40766
r9 net_4 net_5 3.94808
r10 net_5 sink5_A2 4.75545
r11 net_4 net_6 4.75064
r12 net_6 sink6_A 6.42016
r13 net_2 net_7 4.58298
r14 net_7 sink7_A 4.46296
r15 net_5 net_8 2.01603
r16 net_8 sink8_A 2.50882
r17 net_8 net_9 2.33822
r18 net_9 sink9_B 4.34111
r19 driver_Y net_10 2.95861
r20 net_10 sink10_B 2.92277
r21 net_9 net_11 2.46346
r22 net_11 sink11_A 2.27497
r23 net_3 net_12 4.60477
r24 net_12 sink12_B 6.52527
r25 net_7 net_13 3.91096
r26 net_13 sink13_B 2.36219
r27 net_10 net_14 4.30437
r28 net_14 sink14_A 1.99857
r29 net_1 net_15 5.30776
r30 net_15 sink15_A1 4.79792
