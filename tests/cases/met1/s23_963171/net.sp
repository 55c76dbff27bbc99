* Case met1/s23_963171: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.45143e-15
c2 net_1 0 3.02314e-15
c3 sink1_A 0 5.88853e-16
c4 net_2 0 1.78502e-15
c5 sink2_A 0 5.23481e-16
c6 net_3 0 2.39126e-15
c7 sink3_A 0 9.89946e-16
c8 net_4 0 2.25313e-15
c9 sink4_B1 0 6.81576e-16
c10 net_5 0 3.35677e-15
c11 sink5_A 0 9.11391e-16
c12 net_6 0 2.50801e-15
c13 sink6_A 0 9.24477e-16
c14 net_7 0 3.25169e-15
c15 sink7_A2 0 5.08726e-16
c16 net_8 0 1.96311e-15
c17 sink8_B 0 3.10571e-16
c18 net_9 0 2.08893e-15
c19 sink9_A 0 5.21046e-16
c20 net_10 0 1.36664e-15
c21 sink10_A 0 1.03869e-15
c22 net_11 0 1.45767e-15
c23 sink11_A2 0 7.37874e-16
c24 net_12 0 1.0634e-15
c25 sink12_A1 0 6.48134e-16
c26 net_13 0 1.41683e-15
c27 sink13_A2 0 8.69926e-16
c28 net_14 0 2.68248e-15
c29 sink14_A1 0 6.33818e-16
c30 net_15 0 1.46293e-15
c31 sink15_A2 0 8.19369e-16
c32 net_16 0 1.29036e-15
c33 sink16_B 0 5.21876e-16
c34 net_17 0 1.34383e-15
c35 sink17_A1 0 4.35317e-16
c36 net_18 0 2.32926e-15
c37 sink18_A2 0 1.03321e-15
c38 net_19 0 1.28313e-15
c39 sink19_A 0 9.08355e-16
c40 net_20 0 1.99433e-15
c41 sink20_A 0 1.05174e-15
c42 net_21 0 1.24264e-15
c43 sink21_B 0 5.29669e-16
c44 net_22 0 1.39844e-15
c45 sink22_A 0 5.60756e-16
c46 net_23 0 1.63769e-15
c47 sink23_A 0 9.88801e-16
r1 driver_Y net_1 14.9826
r2 net_1 sink1_A 12.4084
r3 net_1 net_2 13.3299
r4 net_2 sink2_A 11.0309
r5 net_1 net_3 16.0724
r6 net_3 sink3_A 20.8603
r7 net_2 net_4 13.2534
r8 net_4 sink4_B1 14.3622
r9 driver_Y net_5 20.373
r10 net_5 sink5_A 19.2049
r11 driver_Y net_6 16.3013
r12 net_6 sink6_A 19.4807
r13 net_3 net_7 13.4563
r14 net_7 sink7_A2 10.7199
r15 net_5 net_8 7.38205
r16 net_8 sink8_B 6.54438
r17 net_6 net_9 17.0672
r18 net_9 sink9_A 10.9795
r19 net_1 net_10 6.91065
r20 net_10 sink10_A 21.8874
r21 net_7 net_11 15.1677
r22 net_11 sink11_A2 15.5486
r23 net_5 net_12 8.75057
r24 net_12 sink12_A1 13.6576
r25 net_7 net_13 11.5244
r26 net_13 sink13_A2 18.3312
r27 net_9 net_14 15.9714
r28 net_14 sink14_A1 13.3559
r29 net_14 net_15 13.5611
r30 net_15 sink15_A2 17.2658
r31 net_8 net_16 16.1935
r32 net_16 sink16_B 10.997
r33 net_8 net_17 11.247
r34 net_17 sink17_A1 9.17306
r35 net_14 net_18 13.6371
r36 net_18 sink18_A2 21.772
r37 net_17 net_19 7.89727
r38 net_19 sink19_A 19.141
r39 net_4 net_20 19.8625
r40 net_20 sink20_A 22.1624
r41 net_5 net_21 15.0237
r42 net_21 sink21_B 11.1613
r43 net_7 net_22 17.6517
r44 net_22 sink22_A 11.8163
r45 net_18 net_23 13.6734
r46 net_23 sink23_A 20.8361
