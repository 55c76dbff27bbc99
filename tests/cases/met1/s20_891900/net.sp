* Case met1/s20_891900: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.83245e-15
c2 net_1 0 3.7898e-14
c3 sink1_A 0 5.61262e-15
c4 net_2 0 6.21297e-15
c5 sink2_A 0 4.00971e-15
c6 net_3 0 1.70841e-14
c7 sink3_A 0 4.29529e-15
c8 net_4 0 2.81285e-14
c9 sink4_A 0 8.3086e-15
c10 net_5 0 1.93195e-14
c11 sink5_A1 0 4.79442e-15
c12 net_6 0 1.20495e-14
c13 sink6_A 0 7.10074e-15
c14 net_7 0 2.30301e-14
c15 sink7_A 0 6.27016e-15
c16 net_8 0 1.75596e-14
c17 sink8_A 0 4.23808e-15
c18 net_9 0 1.11287e-14
c19 sink9_B 0 8.3636e-15
c20 net_10 0 1.8345e-14
c21 sink10_A 0 5.23729e-15
c22 net_11 0 1.01208e-14
c23 sink11_A 0 7.31329e-15
c24 net_12 0 1.04394e-14
c25 sink12_B1 0 6.44236e-15
c26 net_13 0 1.54187e-14
c27 sink13_A2 0 7.28037e-15
c28 net_14 0 1.09804e-14
c29 sink14_A 0 4.60895e-15
c30 net_15 0 1.47133e-14
c31 sink15_B 0 7.12918e-15
c32 net_16 0 1.25949e-14
c33 sink16_A 0 3.64764e-15
c34 net_17 0 1.02539e-14
c35 sink17_A 0 7.95015e-15
c36 net_18 0 1.07635e-14
c37 sink18_A 0 4.95012e-15
c38 net_19 0 8.35556e-15
c39 sink19_B 0 4.58773e-15
c40 net_20 0 8.72148e-15
c41 sink20_A1 0 3.97879e-15
r1 driver_Y net_1 101.83
r2 net_1 sink1_A 118.27
r3 net_1 net_2 46.4273
r4 net_2 sink2_A 84.4932
r5 net_1 net_3 48.3491
r6 net_3 sink3_A 90.511
r7 net_1 net_4 138.909
r8 net_4 sink4_A 175.08
r9 net_4 net_5 48.0855
r10 net_5 sink5_A1 101.029
r11 net_5 net_6 104.282
r12 net_6 sink6_A 149.628
r13 net_1 net_7 160.642
r14 net_7 sink7_A 132.126
r15 net_3 net_8 140.721
r16 net_8 sink8_A 89.3053
r17 net_7 net_9 58.2655
r18 net_9 sink9_B 176.239
r19 net_5 net_10 153.708
r20 net_10 sink10_A 110.361
r21 net_4 net_11 59.1608
r22 net_11 sink11_A 154.106
r23 net_1 net_12 84.2262
r24 net_12 sink12_B1 135.754
r25 net_4 net_13 171.491
r26 net_13 sink13_A2 153.413
r27 net_7 net_14 134.261
r28 net_14 sink14_A 97.1203
r29 net_3 net_15 80.4162
r30 net_15 sink15_B 150.227
r31 net_8 net_16 139.992
r32 net_16 sink16_A 76.8636
r33 net_16 net_17 48.5458
r34 net_17 sink17_A 167.527
r35 net_10 net_18 122.5
r36 net_18 sink18_A 104.31
r37 net_15 net_19 79.3963
r38 net_19 sink19_B 96.6732
r39 net_1 net_20 99.9386
r40 net_20 sink20_A1 83.8415
