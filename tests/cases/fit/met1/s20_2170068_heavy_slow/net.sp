* Case met1/s20_2170068_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.8196e-14
c2 net_1 0 1.49557e-14
c3 sink1_B1 0 6.09343e-15
c4 net_2 0 3.49592e-14
c5 sink2_B1 0 5.41197e-15
c6 net_3 0 3.66384e-14
c7 sink3_B1 0 8.09233e-15
c8 net_4 0 1.0666e-14
c9 sink4_A 0 6.3956e-15
c10 net_5 0 2.4653e-14
c11 sink5_A 0 6.30846e-15
c12 net_6 0 2.23925e-14
c13 sink6_A 0 7.32307e-15
c14 net_7 0 1.72245e-14
c15 sink7_B 0 1.07546e-14
c16 net_8 0 3.41084e-14
c17 sink8_A 0 4.35648e-15
c18 net_9 0 3.19256e-14
c19 sink9_A 0 8.76196e-15
c20 net_10 0 2.65556e-14
c21 sink10_B 0 1.11039e-14
c22 net_11 0 1.2733e-14
c23 sink11_A2 0 4.30725e-15
c24 net_12 0 1.79694e-14
c25 sink12_A 0 1.11681e-14
c26 net_13 0 2.285e-14
c27 sink13_A2 0 7.44521e-15
c28 net_14 0 1.71912e-14
c29 sink14_A 0 7.08071e-15
c30 net_15 0 1.4248e-14
c31 sink15_A 0 7.70573e-15
c32 net_16 0 1.68428e-14
c33 sink16_A2 0 1.11001e-14
c34 net_17 0 1.31017e-14
c35 sink17_B 0 3.01831e-15
c36 net_18 0 2.49684e-14
c37 sink18_A 0 8.27027e-15
c38 net_19 0 1.37932e-14
c39 sink19_A 0 4.84092e-15
c40 net_20 0 1.58906e-14
c41 sink20_B1 0 6.09163e-15
r1 driver_Y net_1 96.7605
r2 net_1 sink1_B1 128.402
r3 driver_Y net_2 167.242
r4 net_2 sink2_B1 114.042
r5 net_2 net_3 110.658
r6 net_3 sink3_B1 170.522
r7 net_1 net_4 89.9864
r8 net_4 sink4_A 134.769
r9 driver_Y net_5 198.818
r10 net_5 sink5_A 132.933
r11 net_3 net_6 181.212
r12 net_6 sink6_A 154.313
r13 net_6 net_7 136.333
r14 net_7 sink7_B 226.623
r15 net_2 net_8 201.406
r16 net_8 sink8_A 91.8004
r17 driver_Y net_9 131.328
r18 net_9 sink9_A 184.633
r19 net_5 net_10 187.74
r20 net_10 sink10_B 233.983
r21 net_9 net_11 177.549
r22 net_11 sink11_A2 90.7629
r23 net_2 net_12 143.318
r24 net_12 sink12_A 235.336
r25 net_9 net_13 179.231
r26 net_13 sink13_A2 156.886
r27 net_8 net_14 213.05
r28 net_14 sink14_A 149.206
r29 net_10 net_15 137.86
r30 net_15 sink15_A 162.376
r31 net_3 net_16 121.012
r32 net_16 sink16_A2 233.902
r33 net_8 net_17 212.479
r34 net_17 sink17_B 63.6021
r35 net_13 net_18 145.38
r36 net_18 sink18_A 174.272
r37 net_3 net_19 188.644
r38 net_19 sink19_A 102.009
r39 net_18 net_20 206.484
r40 net_20 sink20_B1 128.364
