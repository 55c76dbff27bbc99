* Case met1/s19_883981: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.85009e-15
c2 net_1 0 2.48805e-15
c3 sink1_B1 0 8.33604e-16
c4 net_2 0 3.0081e-15
c5 sink2_A1 0 1.78567e-15
c6 net_3 0 2.69489e-15
c7 sink3_A 0 8.99154e-16
c8 net_4 0 6.14626e-15
c9 sink4_A 0 1.03414e-15
c10 net_5 0 4.66127e-15
c11 sink5_A1 0 1.59922e-15
c12 net_6 0 2.99608e-15
c13 sink6_A 0 1.07909e-15
c14 net_7 0 4.46974e-15
c15 sink7_A 0 7.74936e-16
c16 net_8 0 2.1965e-15
c17 sink8_A 0 6.38402e-16
c18 net_9 0 2.91768e-15
c19 sink9_A1 0 1.47797e-15
c20 net_10 0 3.53184e-15
c21 sink10_A 0 1.39331e-15
c22 net_11 0 1.4699e-15
c23 sink11_A 0 5.78848e-16
c24 net_12 0 3.2572e-15
c25 sink12_B 0 5.04349e-16
c26 net_13 0 2.15214e-15
c27 sink13_A 0 7.11411e-16
c28 net_14 0 3.56447e-15
c29 sink14_A 0 1.56894e-15
c30 net_15 0 2.25585e-15
c31 sink15_B1 0 9.92187e-16
c32 net_16 0 1.41294e-15
c33 sink16_A 0 8.49787e-16
c34 net_17 0 2.25188e-15
c35 sink17_A 0 8.88966e-16
c36 net_18 0 1.94365e-15
c37 sink18_A 0 8.96115e-16
c38 net_19 0 1.4422e-15
c39 sink19_A 0 7.52904e-16
r1 driver_Y net_1 12.3527
r2 net_1 sink1_B1 17.5658
r3 driver_Y net_2 11.7031
r4 net_2 sink2_A1 37.6279
r5 driver_Y net_3 13.1032
r6 net_3 sink3_A 18.9471
r7 driver_Y net_4 22.8983
r8 net_4 sink4_A 21.7914
r9 net_4 net_5 34.1862
r10 net_5 sink5_A1 33.699
r11 net_3 net_6 12.8699
r12 net_6 sink6_A 22.7386
r13 net_1 net_7 22.5099
r14 net_7 sink7_A 16.3296
r15 net_2 net_8 14.0559
r16 net_8 sink8_A 13.4525
r17 net_5 net_9 30.3378
r18 net_9 sink9_A1 31.1439
r19 net_4 net_10 14.7043
r20 net_10 sink10_A 29.3599
r21 net_8 net_11 18.7764
r22 net_11 sink11_A 12.1976
r23 net_4 net_12 35.9346
r24 net_12 sink12_B 10.6277
r25 net_10 net_13 30.3591
r26 net_13 sink13_A 14.9909
r27 net_6 net_14 27.5251
r28 net_14 sink14_A 33.061
r29 net_7 net_15 26.628
r30 net_15 sink15_B1 20.9075
r31 net_3 net_16 11.8668
r32 net_16 sink16_A 17.9068
r33 net_7 net_17 28.7194
r34 net_17 sink17_A 18.7324
r35 net_12 net_18 22.0739
r36 net_18 sink18_A 18.8831
r37 net_14 net_19 14.5249
r38 net_19 sink19_A 15.8653
