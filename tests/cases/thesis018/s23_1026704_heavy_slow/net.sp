* Case thesis018/s23_1026704_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.22441e-14
c2 net_1 0 2.4979e-14
c3 sink1_A 0 8.34085e-15
c4 net_2 0 2.49128e-14
c5 sink2_A 0 5.59293e-15
c6 net_3 0 3.20844e-14
c7 sink3_B1 0 1.59828e-14
c8 net_4 0 3.86596e-14
c9 sink4_A 0 1.17219e-14
c10 net_5 0 5.01105e-14
c11 sink5_A 0 7.89728e-15
c12 net_6 0 3.99127e-14
c13 sink6_B1 0 1.2077e-14
c14 net_7 0 4.20522e-14
c15 sink7_A 0 1.25326e-14
c16 net_8 0 4.4188e-14
c17 sink8_A 0 9.09664e-15
c18 net_9 0 2.37408e-14
c19 sink9_B1 0 1.45679e-14
c20 net_10 0 4.15183e-14
c21 sink10_A 0 1.44158e-14
c22 net_11 0 1.84827e-14
c23 sink11_A2 0 1.00098e-14
c24 net_12 0 3.72716e-14
c25 sink12_A 0 7.64839e-15
c26 net_13 0 2.09439e-14
c27 sink13_A 0 4.46407e-15
c28 net_14 0 3.49428e-14
c29 sink14_A 0 8.96576e-15
c30 net_15 0 2.45781e-14
c31 sink15_A 0 9.46329e-15
c32 net_16 0 1.86191e-14
c33 sink16_A1 0 5.28209e-15
c34 net_17 0 1.41338e-14
c35 sink17_A1 0 5.82256e-15
c36 net_18 0 3.29358e-14
c37 sink18_A 0 1.42355e-14
c38 net_19 0 3.31444e-14
c39 sink19_A 0 1.34149e-14
c40 net_20 0 2.14217e-14
c41 sink20_A 0 9.14161e-15
c42 net_21 0 2.13479e-14
c43 sink21_A 0 1.21847e-14
c44 net_22 0 2.03009e-14
c45 sink22_A1 0 1.47029e-14
c46 net_23 0 1.97887e-14
c47 sink23_A2 0 6.20168e-15
r1 driver_Y net_1 16.043
r2 net_1 sink1_A 14.3792
r3 net_1 net_2 12.6403
r4 net_2 sink2_A 9.64193
r5 driver_Y net_3 27.7583
r6 net_3 sink3_B1 27.5535
r7 driver_Y net_4 24.1089
r8 net_4 sink4_A 20.208
r9 driver_Y net_5 14.5369
r10 net_5 sink5_A 13.6145
r11 driver_Y net_6 19.911
r12 net_6 sink6_B1 20.8201
r13 net_5 net_7 27.4669
r14 net_7 sink7_A 21.6057
r15 net_4 net_8 7.72331
r16 net_8 sink8_A 15.6821
r17 driver_Y net_9 15.8136
r18 net_9 sink9_B1 25.1143
r19 net_2 net_10 20.6662
r20 net_10 sink10_A 24.8521
r21 net_4 net_11 14.607
r22 net_11 sink11_A2 17.2563
r23 net_6 net_12 28.0765
r24 net_12 sink12_A 13.1854
r25 net_8 net_13 28.4104
r26 net_13 sink13_A 7.69582
r27 driver_Y net_14 23.613
r28 net_14 sink14_A 15.4565
r29 net_10 net_15 26.0571
r30 net_15 sink15_A 16.3142
r31 net_12 net_16 22.9924
r32 net_16 sink16_A1 9.10605
r33 net_5 net_17 14.3282
r34 net_17 sink17_A1 10.0378
r35 net_5 net_18 16.4414
r36 net_18 sink18_A 24.5413
r37 net_8 net_19 24.362
r38 net_19 sink19_A 23.1265
r39 net_14 net_20 21.1702
r40 net_20 sink20_A 15.7597
r41 net_18 net_21 15.7968
r42 net_21 sink21_A 21.0059
r43 net_19 net_22 9.65068
r44 net_22 sink22_A1 25.3471
r45 net_7 net_23 23.4233
r46 net_23 sink23_A2 10.6914
