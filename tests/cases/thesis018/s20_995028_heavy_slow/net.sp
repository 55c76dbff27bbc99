* Case thesis018/s20_995028_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.69197e-14
c2 net_1 0 2.26947e-14
c3 sink1_A2 0 4.17841e-15
c4 net_2 0 2.32342e-14
c5 sink2_A 0 7.0755e-15
c6 net_3 0 4.54026e-14
c7 sink3_A1 0 6.01564e-15
c8 net_4 0 1.58756e-14
c9 sink4_A 0 7.75415e-15
c10 net_5 0 1.64675e-14
c11 sink5_A 0 7.02363e-15
c12 net_6 0 2.244e-14
c13 sink6_A1 0 2.92818e-15
c14 net_7 0 1.46892e-14
c15 sink7_A 0 5.68986e-15
c16 net_8 0 1.05665e-14
c17 sink8_B1 0 4.09058e-15
c18 net_9 0 1.61329e-14
c19 sink9_B 0 4.62232e-15
c20 net_10 0 1.06177e-14
c21 sink10_A 0 6.37614e-15
c22 net_11 0 2.30763e-14
c23 sink11_A2 0 8.96128e-15
c24 net_12 0 1.57139e-14
c25 sink12_A2 0 8.30767e-15
c26 net_13 0 1.4409e-14
c27 sink13_A 0 9.48732e-15
c28 net_14 0 1.74282e-14
c29 sink14_A2 0 6.27271e-15
c30 net_15 0 1.2398e-14
c31 sink15_A 0 4.5501e-15
c32 net_16 0 2.22066e-14
c33 sink16_A 0 1.09466e-14
c34 net_17 0 1.51124e-14
c35 sink17_B1 0 8.02908e-15
c36 net_18 0 1.74857e-14
c37 sink18_A 0 1.11558e-14
c38 net_19 0 6.67716e-15
c39 sink19_B1 0 3.66539e-15
c40 net_20 0 9.65632e-15
c41 sink20_A 0 3.40218e-15
r1 driver_Y net_1 9.90697
r2 net_1 sink1_A2 7.20336
r3 driver_Y net_2 8.30295
r4 net_2 sink2_A 12.1978
r5 net_2 net_3 8.38963
r6 net_3 sink3_A1 10.3707
r7 net_3 net_4 5.77468
r8 net_4 sink4_A 13.3678
r9 net_3 net_5 16.2807
r10 net_5 sink5_A 12.1084
r11 net_4 net_6 8.22625
r12 net_6 sink6_A1 5.04804
r13 driver_Y net_7 15.5144
r14 net_7 sink7_A 9.80902
r15 net_2 net_8 11.1641
r16 net_8 sink8_B1 7.05196
r17 net_6 net_9 12.6431
r18 net_9 sink9_B 7.96864
r19 net_3 net_10 7.31223
r20 net_10 sink10_A 10.9921
r21 driver_Y net_11 19.1415
r22 net_11 sink11_A2 15.4488
r23 net_6 net_12 12.768
r24 net_12 sink12_A2 14.322
r25 net_1 net_13 8.48467
r26 net_13 sink13_A 16.3557
r27 net_3 net_14 19.2315
r28 net_14 sink14_A2 10.8138
r29 net_1 net_15 13.5294
r30 net_15 sink15_A 7.84415
r31 net_9 net_16 7.20048
r32 net_16 sink16_A 18.8713
r33 net_16 net_17 12.2113
r34 net_17 sink17_B1 13.8417
r35 net_3 net_18 10.9124
r36 net_18 sink18_A 19.2321
r37 net_11 net_19 5.19214
r38 net_19 sink19_B1 6.31894
r39 driver_Y net_20 10.7818
r40 net_20 sink20_A 5.86519
