* Case met1/s21_923576: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.64214e-15
c2 net_1 0 8.68192e-16
c3 sink1_A 0 2.35603e-16
c4 net_2 0 2.16369e-15
c5 sink2_B1 0 1.81055e-16
c6 net_3 0 5.45263e-16
c7 sink3_A 0 3.38441e-16
c8 net_4 0 1.15015e-15
c9 sink4_A 0 2.64048e-16
c10 net_5 0 1.3388e-15
c11 sink5_A 0 1.66265e-16
c12 net_6 0 8.03457e-16
c13 sink6_A 0 4.05562e-16
c14 net_7 0 1.1154e-15
c15 sink7_A 0 3.9177e-16
c16 net_8 0 6.56498e-16
c17 sink8_A2 0 2.24749e-16
c18 net_9 0 8.7828e-16
c19 sink9_B1 0 2.02568e-16
c20 net_10 0 6.13208e-16
c21 sink10_A 0 1.52413e-16
c22 net_11 0 7.46694e-16
c23 sink11_A 0 3.80497e-16
c24 net_12 0 6.78678e-16
c25 sink12_B 0 4.29025e-16
c26 net_13 0 4.65553e-16
c27 sink13_B1 0 2.98761e-16
c28 net_14 0 1.05809e-15
c29 sink14_A2 0 4.2324e-16
c30 net_15 0 6.1642e-16
c31 sink15_A 0 1.54464e-16
c32 net_16 0 5.75196e-16
c33 sink16_A 0 2.65775e-16
c34 net_17 0 5.31552e-16
c35 sink17_A2 0 2.87881e-16
c36 net_18 0 7.20575e-16
c37 sink18_A 0 2.93528e-16
c38 net_19 0 8.02867e-16
c39 sink19_A2 0 4.02602e-16
c40 net_20 0 4.27311e-16
c41 sink20_A 0 2.1026e-16
c42 net_21 0 4.27062e-16
c43 sink21_A2 0 1.84729e-16
r1 driver_Y net_1 7.62899
r2 net_1 sink1_A 4.96466
r3 net_1 net_2 5.701
r4 net_2 sink2_B1 3.81521
r5 net_2 net_3 4.35819
r6 net_3 sink3_A 7.13167
r7 driver_Y net_4 8.26204
r8 net_4 sink4_A 5.56406
r9 net_4 net_5 6.59218
r10 net_5 sink5_A 3.50355
r11 net_2 net_6 8.38449
r12 net_6 sink6_A 8.54604
r13 net_5 net_7 8.40572
r14 net_7 sink7_A 8.25543
r15 net_2 net_8 9.09786
r16 net_8 sink8_A2 4.73594
r17 driver_Y net_9 8.97797
r18 net_9 sink9_B1 4.26854
r19 net_5 net_10 9.70994
r20 net_10 sink10_A 3.21166
r21 net_2 net_11 7.71656
r22 net_11 sink11_A 8.01787
r23 net_9 net_12 5.26072
r24 net_12 sink12_B 9.04046
r25 net_7 net_13 3.51465
r26 net_13 sink13_B1 6.29553
r27 net_4 net_14 3.81788
r28 net_14 sink14_A2 8.91856
r29 driver_Y net_15 9.7344
r30 net_15 sink15_A 3.25488
r31 net_2 net_16 6.52014
r32 net_16 sink16_A 5.60045
r33 net_14 net_17 5.13466
r34 net_17 sink17_A2 6.06625
r35 net_14 net_18 4.42508
r36 net_18 sink18_A 6.18525
r37 net_7 net_19 3.32796
r38 net_19 sink19_A2 8.48368
r39 net_18 net_20 4.57371
r40 net_20 sink20_A 4.43063
r41 net_19 net_21 5.10647
r42 net_21 sink21_A2 3.89263
