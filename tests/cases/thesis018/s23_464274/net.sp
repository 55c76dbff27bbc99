* Case thesis018/s23_464274: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.66581e-15
c2 net_1 0 3.09442e-15
c3 sink1_B 0 6.05247e-16
c4 net_2 0 1.70197e-15
c5 sink2_B1 0 3.60707e-16
c6 net_3 0 5.68114e-15
c7 sink3_A 0 9.84939e-16
c8 net_4 0 1.18982e-15
c9 sink4_B1 0 6.32158e-16
c10 net_5 0 2.87517e-15
c11 sink5_A 0 6.08955e-16
c12 net_6 0 2.68854e-15
c13 sink6_B 0 9.11718e-16
c14 net_7 0 2.25434e-15
c15 sink7_A 0 7.94378e-16
c16 net_8 0 2.63387e-15
c17 sink8_B 0 6.7302e-16
c18 net_9 0 1.949e-15
c19 sink9_B 0 9.56144e-16
c20 net_10 0 4.23868e-15
c21 sink10_A 0 8.50932e-16
c22 net_11 0 1.44958e-15
c23 sink11_A 0 4.42383e-16
c24 net_12 0 1.70079e-15
c25 sink12_B 0 7.79474e-16
c26 net_13 0 1.34568e-15
c27 sink13_B1 0 3.76975e-16
c28 net_14 0 1.45829e-15
c29 sink14_A2 0 7.88414e-16
c30 net_15 0 1.45812e-15
c31 sink15_A 0 9.71795e-16
c32 net_16 0 1.25284e-15
c33 sink16_A 0 9.27552e-16
c34 net_17 0 1.91919e-15
c35 sink17_A 0 9.36289e-16
c36 net_18 0 1.45188e-15
c37 sink18_B1 0 7.51882e-16
c38 net_19 0 1.89949e-15
c39 sink19_A 0 9.60564e-16
c40 net_20 0 1.50494e-15
c41 sink20_A2 0 9.93561e-16
c42 net_21 0 9.98377e-16
c43 sink21_A1 0 4.78571e-16
c44 net_22 0 1.21999e-15
c45 sink22_A 0 7.47582e-16
c46 net_23 0 1.23597e-15
c47 sink23_A 0 4.64889e-16
r1 driver_Y net_1 1.24114
r2 net_1 sink1_B 1.04341
r3 net_1 net_2 1.10552
r4 net_2 sink2_B1 0.62184
r5 net_1 net_3 0.983162
r6 net_3 sink3_A 1.69798
r7 net_1 net_4 0.961378
r8 net_4 sink4_B1 1.08981
r9 net_3 net_5 1.34766
r10 net_5 sink5_A 1.04981
r11 driver_Y net_6 1.63063
r12 net_6 sink6_B 1.57176
r13 net_3 net_7 1.66213
r14 net_7 sink7_A 1.36947
r15 net_5 net_8 0.84754
r16 net_8 sink8_B 1.16025
r17 net_5 net_9 1.71164
r18 net_9 sink9_B 1.64834
r19 net_6 net_10 0.871747
r20 net_10 sink10_A 1.46696
r21 net_7 net_11 0.854765
r22 net_11 sink11_A 0.762645
r23 net_10 net_12 1.58831
r24 net_12 sink12_B 1.34377
r25 net_3 net_13 1.67
r26 net_13 sink13_B1 0.649886
r27 net_10 net_14 1.15483
r28 net_14 sink14_A2 1.35919
r29 net_8 net_15 0.838398
r30 net_15 sink15_A 1.67532
r31 net_6 net_16 0.560776
r32 net_16 sink16_A 1.59905
r33 net_8 net_17 1.69447
r34 net_17 sink17_A 1.61411
r35 net_2 net_18 1.20676
r36 net_18 sink18_B1 1.29621
r37 net_3 net_19 1.61865
r38 net_19 sink19_A 1.65596
r39 net_11 net_20 0.8816
r40 net_20 sink20_A2 1.71285
r41 net_10 net_21 0.896119
r42 net_21 sink21_A1 0.825032
r43 net_3 net_22 0.814408
r44 net_22 sink22_A 1.28879
r45 net_10 net_23 1.3293
r46 net_23 sink23_A 0.801444
