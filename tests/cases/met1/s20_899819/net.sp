* Case met1/s20_899819: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.03385e-16
c2 net_1 0 9.96718e-16
c3 sink1_A 0 1.63381e-16
c4 net_2 0 1.63468e-15
c5 sink2_A 0 2.00624e-16
c6 net_3 0 7.26881e-16
c7 sink3_A 0 1.98289e-16
c8 net_4 0 1.53548e-15
c9 sink4_A 0 1.58392e-16
c10 net_5 0 8.11833e-16
c11 sink5_B 0 2.29965e-16
c12 net_6 0 7.38019e-16
c13 sink6_B 0 2.15715e-16
c14 net_7 0 9.02895e-16
c15 sink7_A 0 1.74563e-16
c16 net_8 0 6.80793e-16
c17 sink8_A2 0 3.67048e-16
c18 net_9 0 3.39713e-16
c19 sink9_A 0 2.01367e-16
c20 net_10 0 1.21051e-15
c21 sink10_A 0 3.59209e-16
c22 net_11 0 4.93021e-16
c23 sink11_A1 0 2.83455e-16
c24 net_12 0 5.29383e-16
c25 sink12_A 0 1.74724e-16
c26 net_13 0 5.37503e-16
c27 sink13_B 0 3.37929e-16
c28 net_14 0 5.53423e-16
c29 sink14_A2 0 2.31339e-16
c30 net_15 0 4.51982e-16
c31 sink15_A 0 2.03983e-16
c32 net_16 0 4.98794e-16
c33 sink16_B1 0 1.73448e-16
c34 net_17 0 6.96538e-16
c35 sink17_B1 0 2.61255e-16
c36 net_18 0 4.31891e-16
c37 sink18_A1 0 3.03549e-16
c38 net_19 0 4.81969e-16
c39 sink19_B1 0 1.65535e-16
c40 net_20 0 3.12076e-16
c41 sink20_A2 0 1.69063e-16
r1 driver_Y net_1 6.97662
r2 net_1 sink1_A 3.44278
r3 net_1 net_2 7.66831
r4 net_2 sink2_A 4.22757
r5 net_2 net_3 5.98856
r6 net_3 sink3_A 4.17836
r7 net_2 net_4 5.7451
r8 net_4 sink4_A 3.33765
r9 driver_Y net_5 7.8452
r10 net_5 sink5_B 4.84585
r11 net_3 net_6 5.15
r12 net_6 sink6_B 4.54557
r13 net_6 net_7 5.85605
r14 net_7 sink7_A 3.67841
r15 net_2 net_8 6.61128
r16 net_8 sink8_A2 7.73447
r17 net_1 net_9 2.91525
r18 net_9 sink9_A 4.24323
r19 net_4 net_10 4.41513
r20 net_10 sink10_A 7.56929
r21 net_5 net_11 4.416
r22 net_11 sink11_A1 5.973
r23 net_4 net_12 7.47342
r24 net_12 sink12_A 3.68181
r25 net_2 net_13 4.20545
r26 net_13 sink13_B 7.12087
r27 net_7 net_14 6.787
r28 net_14 sink14_A2 4.87479
r29 net_4 net_15 5.22587
r30 net_15 sink15_A 4.29836
r31 net_10 net_16 6.85573
r32 net_16 sink16_B1 3.65491
r33 net_4 net_17 6.15874
r34 net_17 sink17_B1 5.50519
r35 net_7 net_18 2.70444
r36 net_18 sink18_A1 6.39643
r37 net_10 net_19 6.66794
r38 net_19 sink19_B1 3.48817
r39 net_17 net_20 3.0136
r40 net_20 sink20_A2 3.56251
