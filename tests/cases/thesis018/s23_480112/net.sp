* Case thesis018/s23_480112: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.36311e-15
c2 net_1 0 1.01962e-14
c3 sink1_A2 0 8.20352e-16
c4 net_2 0 6.24078e-15
c5 sink2_A 0 8.81261e-16
c6 net_3 0 6.04831e-15
c7 sink3_A 0 1.73536e-15
c8 net_4 0 7.33667e-15
c9 sink4_B1 0 1.93535e-15
c10 net_5 0 5.08018e-15
c11 sink5_B1 0 1.62337e-15
c12 net_6 0 1.10518e-14
c13 sink6_A1 0 1.71334e-15
c14 net_7 0 8.02724e-15
c15 sink7_A 0 9.36629e-16
c16 net_8 0 3.49573e-15
c17 sink8_A 0 2.48799e-15
c18 net_9 0 8.44312e-15
c19 sink9_A 0 2.23059e-15
c20 net_10 0 2.76771e-15
c21 sink10_B1 0 1.16587e-15
c22 net_11 0 3.29404e-15
c23 sink11_A 0 2.04785e-15
c24 net_12 0 1.54347e-15
c25 sink12_A 0 7.08376e-16
c26 net_13 0 5.50874e-15
c27 sink13_A 0 2.43098e-15
c28 net_14 0 3.66779e-15
c29 sink14_B 0 1.52717e-15
c30 net_15 0 2.20065e-15
c31 sink15_A 0 1.48136e-15
c32 net_16 0 3.12012e-15
c33 sink16_A2 0 1.91853e-15
c34 net_17 0 6.1059e-15
c35 sink17_B1 0 1.34517e-15
c36 net_18 0 1.79934e-15
c37 sink18_A 0 6.92224e-16
c38 net_19 0 3.07928e-15
c39 sink19_A1 0 1.0286e-15
c40 net_20 0 4.10904e-15
c41 sink20_A 0 2.17551e-15
c42 net_21 0 4.20403e-15
c43 sink21_A2 0 2.32118e-15
c44 net_22 0 4.44434e-15
c45 sink22_A1 0 2.38771e-15
c46 net_23 0 3.79134e-15
c47 sink23_A1 0 1.35785e-15
r1 driver_Y net_1 2.34993
r2 net_1 sink1_A2 1.41425
r3 net_1 net_2 2.57517
r4 net_2 sink2_A 1.51925
r5 net_1 net_3 3.90365
r6 net_3 sink3_A 2.99167
r7 net_3 net_4 3.53166
r8 net_4 sink4_B1 3.33644
r9 net_1 net_5 3.81097
r10 net_5 sink5_B1 2.79861
r11 net_4 net_6 4.34028
r12 net_6 sink6_A1 2.95371
r13 net_1 net_7 3.52377
r14 net_7 sink7_A 1.6147
r15 net_2 net_8 1.7373
r16 net_8 sink8_A 4.28917
r17 net_6 net_9 4.41333
r18 net_9 sink9_A 3.84543
r19 net_9 net_10 2.76149
r20 net_10 sink10_B1 2.0099
r21 net_5 net_11 2.14838
r22 net_11 sink11_A 3.53038
r23 net_4 net_12 1.43967
r24 net_12 sink12_A 1.2212
r25 net_2 net_13 3.68706
r26 net_13 sink13_A 4.19089
r27 net_13 net_14 1.61884
r28 net_14 sink14_B 2.63277
r29 net_2 net_15 1.24002
r30 net_15 sink15_A 2.55378
r31 net_14 net_16 2.07148
r32 net_16 sink16_A2 3.30745
r33 net_6 net_17 4.01204
r34 net_17 sink17_B1 2.31901
r35 net_7 net_18 1.90861
r36 net_18 sink18_A 1.19336
r37 net_9 net_19 3.53527
r38 net_19 sink19_A1 1.77325
r39 net_6 net_20 3.33332
r40 net_20 sink20_A 3.75046
r41 net_7 net_21 3.24593
r42 net_21 sink21_A2 4.0016
r43 net_7 net_22 3.54553
r44 net_22 sink22_A1 4.11629
r45 net_17 net_23 4.19522
r46 net_23 sink23_A1 2.34086
