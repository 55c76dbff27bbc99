* Case met1/s23_2243998_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.93956e-14
c2 net_1 0 3.01561e-14
c3 sink1_A 0 9.99365e-15
c4 net_2 0 8.82551e-14
c5 sink2_A2 0 7.0111e-15
c6 net_3 0 2.88185e-14
c7 sink3_B1 0 1.11847e-14
c8 net_4 0 3.63526e-14
c9 sink4_B 0 1.7642e-14
c10 net_5 0 2.45958e-14
c11 sink5_B1 0 1.89641e-14
c12 net_6 0 3.23682e-14
c13 sink6_A 0 8.602e-15
c14 net_7 0 4.42651e-14
c15 sink7_A 0 1.06821e-14
c16 net_8 0 4.42439e-14
c17 sink8_A1 0 9.39249e-15
c18 net_9 0 3.4825e-14
c19 sink9_B1 0 1.56425e-14
c20 net_10 0 3.44425e-14
c21 sink10_B1 0 1.17138e-14
c22 net_11 0 2.32661e-14
c23 sink11_A 0 1.6921e-14
c24 net_12 0 4.3297e-14
c25 sink12_B 0 8.32827e-15
c26 net_13 0 1.80867e-14
c27 sink13_A1 0 1.28921e-14
c28 net_14 0 2.99204e-14
c29 sink14_A2 0 1.2742e-14
c30 net_15 0 1.77198e-14
c31 sink15_A 0 1.05685e-14
c32 net_16 0 2.45604e-14
c33 sink16_A2 0 1.21373e-14
c34 net_17 0 2.56915e-14
c35 sink17_A1 0 1.50188e-14
c36 net_18 0 3.41098e-14
c37 sink18_B1 0 9.95574e-15
c38 net_19 0 2.53811e-14
c39 sink19_A2 0 7.70192e-15
c40 net_20 0 2.88946e-14
c41 sink20_A1 0 6.22814e-15
c42 net_21 0 2.16426e-14
c43 sink21_B 0 9.21608e-15
c44 net_22 0 3.17539e-14
c45 sink22_A 0 1.38672e-14
c46 net_23 0 2.04877e-14
c47 sink23_B 0 7.55938e-15
r1 driver_Y net_1 306.194
r2 net_1 sink1_A 210.587
r3 driver_Y net_2 347.367
r4 net_2 sink2_A2 147.739
r5 net_2 net_3 220.889
r6 net_3 sink3_B1 235.685
r7 net_2 net_4 394.273
r8 net_4 sink4_B 371.754
r9 net_1 net_5 118.672
r10 net_5 sink5_B1 399.614
r11 driver_Y net_6 159.417
r12 net_6 sink6_A 181.262
r13 net_6 net_7 341.388
r14 net_7 sink7_A 225.095
r15 net_7 net_8 150.5
r16 net_8 sink8_A1 197.92
r17 net_2 net_9 404.217
r18 net_9 sink9_B1 329.62
r19 net_2 net_10 345.238
r20 net_10 sink10_B1 246.835
r21 net_10 net_11 133.704
r22 net_11 sink11_A 356.562
r23 net_8 net_12 337.994
r24 net_12 sink12_B 175.494
r25 net_8 net_13 109.462
r26 net_13 sink13_A1 271.663
r27 net_12 net_14 137.09
r28 net_14 sink14_A2 268.501
r29 net_3 net_15 150.692
r30 net_15 sink15_A 222.701
r31 net_12 net_16 261.781
r32 net_16 sink16_A2 255.758
r33 net_14 net_17 224.895
r34 net_17 sink17_A1 316.479
r35 net_8 net_18 136.439
r36 net_18 sink18_B1 209.789
r37 net_18 net_19 372.538
r38 net_19 sink19_A2 162.296
r39 net_7 net_20 215.776
r40 net_20 sink20_A1 131.24
r41 net_20 net_21 261.854
r42 net_21 sink21_B 194.202
r43 driver_Y net_22 376.909
r44 net_22 sink22_A 292.212
r45 driver_Y net_23 272.427
r46 net_23 sink23_B 159.292
