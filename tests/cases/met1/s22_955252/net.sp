* Case met1/s22_955252: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.08838e-16
c2 net_1 0 2.24338e-16
c3 sink1_A1 0 7.60645e-17
c4 net_2 0 3.2032e-16
c5 sink2_A 0 5.80013e-17
c6 net_3 0 1.97661e-16
c7 sink3_A 0 6.03859e-17
c8 net_4 0 2.61002e-16
c9 sink4_B1 0 6.11487e-17
c10 net_5 0 4.54544e-16
c11 sink5_A 0 7.87279e-17
c12 net_6 0 4.01133e-16
c13 sink6_A 0 5.7189e-17
c14 net_7 0 2.00976e-16
c15 sink7_A2 0 6.58613e-17
c16 net_8 0 2.27937e-16
c17 sink8_A 0 7.5701e-17
c18 net_9 0 1.33365e-16
c19 sink9_A 0 5.77853e-17
c20 net_10 0 1.27337e-16
c21 sink10_A 0 7.35749e-17
c22 net_11 0 1.49626e-16
c23 sink11_A 0 7.84069e-17
c24 net_12 0 2.01777e-16
c25 sink12_A 0 6.72896e-17
c26 net_13 0 2.1166e-16
c27 sink13_A 0 7.80562e-17
c28 net_14 0 1.33181e-16
c29 sink14_A 0 7.42445e-17
c30 net_15 0 1.54157e-16
c31 sink15_A 0 7.48737e-17
c32 net_16 0 1.16219e-16
c33 sink16_A2 0 6.38826e-17
c34 net_17 0 1.21878e-16
c35 sink17_A1 0 6.64648e-17
c36 net_18 0 1.30271e-16
c37 sink18_B 0 6.02278e-17
c38 net_19 0 1.43211e-16
c39 sink19_A 0 6.87997e-17
c40 net_20 0 1.37151e-16
c41 sink20_A 0 5.90769e-17
c42 net_21 0 1.1808e-16
c43 sink21_A 0 6.24955e-17
c44 net_22 0 1.43145e-16
c45 sink22_A 0 6.69143e-17
r1 driver_Y net_1 1.52785
r2 net_1 sink1_A1 1.60284
r3 driver_Y net_2 1.48553
r4 net_2 sink2_A 1.22221
r5 driver_Y net_3 1.38729
r6 net_3 sink3_A 1.27246
r7 net_2 net_4 1.43852
r8 net_4 sink4_B1 1.28853
r9 net_3 net_5 1.50538
r10 net_5 sink5_A 1.65896
r11 net_1 net_6 1.5966
r12 net_6 sink6_A 1.20509
r13 net_5 net_7 1.48919
r14 net_7 sink7_A2 1.38784
r15 net_4 net_8 1.63994
r16 net_8 sink8_A 1.59518
r17 net_6 net_9 1.59263
r18 net_9 sink9_A 1.21766
r19 net_4 net_10 1.13287
r20 net_10 sink10_A 1.55038
r21 net_2 net_11 1.50074
r22 net_11 sink11_A 1.6522
r23 net_7 net_12 1.35797
r24 net_12 sink12_A 1.41794
r25 net_5 net_13 1.64765
r26 net_13 sink13_A 1.64481
r27 net_6 net_14 1.24191
r28 net_14 sink14_A 1.56449
r29 net_5 net_15 1.67067
r30 net_15 sink15_A 1.57775
r31 net_2 net_16 1.10283
r32 net_16 sink16_A2 1.34614
r33 net_13 net_17 1.16768
r34 net_17 sink17_A1 1.40056
r35 net_12 net_18 1.47596
r36 net_18 sink18_B 1.26913
r37 net_8 net_19 1.56799
r38 net_19 sink19_A 1.44976
r39 net_6 net_20 1.6452
r40 net_20 sink20_A 1.24488
r41 net_6 net_21 1.17129
r42 net_21 sink21_A 1.31691
r43 net_5 net_22 1.60635
r44 net_22 sink22_A 1.41003
