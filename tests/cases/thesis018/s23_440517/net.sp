* Case thesis018/s23_440517: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.98178e-15
c2 net_1 0 3.00683e-15
c3 sink1_B 0 4.68817e-16
c4 net_2 0 2.43458e-15
c5 sink2_B1 0 5.72213e-16
c6 net_3 0 2.30766e-15
c7 sink3_A 0 1.10955e-15
c8 net_4 0 2.2078e-15
c9 sink4_A 0 8.96653e-16
c10 net_5 0 2.47031e-15
c11 sink5_A 0 1.161e-15
c12 net_6 0 2.91128e-15
c13 sink6_B1 0 7.34433e-16
c14 net_7 0 1.98589e-15
c15 sink7_A 0 4.60577e-16
c16 net_8 0 2.42412e-15
c17 sink8_B 0 6.88474e-16
c18 net_9 0 3.13852e-15
c19 sink9_A 0 9.90812e-16
c20 net_10 0 2.21932e-15
c21 sink10_A 0 4.77787e-16
c22 net_11 0 1.01651e-15
c23 sink11_A1 0 4.52321e-16
c24 net_12 0 1.59902e-15
c25 sink12_A 0 5.98156e-16
c26 net_13 0 2.55514e-15
c27 sink13_B 0 1.10229e-15
c28 net_14 0 2.45903e-15
c29 sink14_A1 0 5.22153e-16
c30 net_15 0 1.7407e-15
c31 sink15_B1 0 8.63881e-16
c32 net_16 0 1.81502e-15
c33 sink16_A1 0 5.82487e-16
c34 net_17 0 1.76457e-15
c35 sink17_A 0 8.62682e-16
c36 net_18 0 1.34694e-15
c37 sink18_A 0 6.30156e-16
c38 net_19 0 1.00831e-15
c39 sink19_A 0 4.94945e-16
c40 net_20 0 1.83845e-15
c41 sink20_A1 0 1.21638e-15
c42 net_21 0 2.43102e-15
c43 sink21_A 0 1.05341e-15
c44 net_22 0 2.31338e-15
c45 sink22_A 0 5.78023e-16
c46 net_23 0 1.87846e-15
c47 sink23_A 0 1.00955e-15
r1 driver_Y net_1 1.64477
r2 net_1 sink1_B 0.808216
r3 net_1 net_2 1.10724
r4 net_2 sink2_B1 0.986466
r5 driver_Y net_3 0.871989
r6 net_3 sink3_A 1.9128
r7 driver_Y net_4 1.5603
r8 net_4 sink4_A 1.54578
r9 net_4 net_5 0.700047
r10 net_5 sink5_A 2.0015
r11 net_3 net_6 1.1935
r12 net_6 sink6_B1 1.26613
r13 net_5 net_7 1.55714
r14 net_7 sink7_A 0.794011
r15 driver_Y net_8 0.874875
r16 net_8 sink8_B 1.18689
r17 net_6 net_9 1.00446
r18 net_9 sink9_A 1.70811
r19 net_8 net_10 2.1173
r20 net_10 sink10_A 0.823681
r21 net_9 net_11 0.972635
r22 net_11 sink11_A1 0.779778
r23 net_9 net_12 1.72544
r24 net_12 sink12_A 1.03119
r25 net_1 net_13 1.62341
r26 net_13 sink13_B 1.90029
r27 net_2 net_14 2.10339
r28 net_14 sink14_A1 0.900165
r29 driver_Y net_15 1.51159
r30 net_15 sink15_B1 1.48929
r31 driver_Y net_16 2.12482
r32 net_16 sink16_A1 1.00418
r33 net_6 net_17 1.5548
r34 net_17 sink17_A 1.48722
r35 net_14 net_18 1.2357
r36 net_18 sink18_A 1.08636
r37 net_10 net_19 0.885018
r38 net_19 sink19_A 0.853261
r39 net_7 net_20 1.07242
r40 net_20 sink20_A1 2.09698
r41 net_13 net_21 0.88123
r42 net_21 sink21_A 1.81602
r43 net_21 net_22 1.49371
r44 net_22 sink22_A 0.996483
r45 net_22 net_23 1.49796
r46 net_23 sink23_A 1.74042
