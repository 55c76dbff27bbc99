* Case met1/s18_852305: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.59757e-15
c2 net_1 0 2.67786e-15
c3 sink1_A 0 7.26657e-16
c4 net_2 0 1.76988e-15
c5 sink2_A 0 5.10671e-16
c6 net_3 0 8.36494e-16
c7 sink3_A2 0 3.86345e-16
c8 net_4 0 8.11701e-16
c9 sink4_A 0 5.54368e-16
c10 net_5 0 7.11228e-16
c11 sink5_A 0 3.12873e-16
c12 net_6 0 1.61154e-15
c13 sink6_A 0 4.74836e-16
c14 net_7 0 1.11487e-15
c15 sink7_A2 0 7.13014e-16
c16 net_8 0 2.23261e-15
c17 sink8_A1 0 7.24716e-16
c18 net_9 0 1.63127e-15
c19 sink9_A 0 3.70269e-16
c20 net_10 0 8.37585e-16
c21 sink10_A1 0 4.27342e-16
c22 net_11 0 7.59064e-16
c23 sink11_A 0 4.19372e-16
c24 net_12 0 8.71904e-16
c25 sink12_B1 0 6.48263e-16
c26 net_13 0 6.52648e-16
c27 sink13_B1 0 2.74329e-16
c28 net_14 0 9.31235e-16
c29 sink14_B 0 5.98508e-16
c30 net_15 0 1.00381e-15
c31 sink15_A 0 3.67206e-16
c32 net_16 0 6.44341e-16
c33 sink16_B1 0 3.14434e-16
c34 net_17 0 8.973e-16
c35 sink17_A 0 4.87849e-16
c36 net_18 0 1.37805e-15
c37 sink18_A 0 6.64989e-16
r1 driver_Y net_1 5.47513
r2 net_1 sink1_A 15.3122
r3 driver_Y net_2 10.7315
r4 net_2 sink2_A 10.7609
r5 driver_Y net_3 9.48562
r6 net_3 sink3_A2 8.1411
r7 net_1 net_4 5.42256
r8 net_4 sink4_A 11.6817
r9 net_1 net_5 8.3942
r10 net_5 sink5_A 6.59289
r11 net_1 net_6 8.4736
r12 net_6 sink6_A 10.0058
r13 net_6 net_7 8.46786
r14 net_7 sink7_A2 15.0247
r15 net_1 net_8 6.88794
r16 net_8 sink8_A1 15.2713
r17 net_8 net_9 11.5461
r18 net_9 sink9_A 7.80235
r19 net_2 net_10 8.64469
r20 net_10 sink10_A1 9.005
r21 net_2 net_11 7.15804
r22 net_11 sink11_A 8.83706
r23 net_8 net_12 4.71258
r24 net_12 sink12_B1 13.6603
r25 driver_Y net_13 7.97198
r26 net_13 sink13_B1 5.78069
r27 net_6 net_14 7.01127
r28 net_14 sink14_B 12.6118
r29 net_1 net_15 6.46264
r30 net_15 sink15_A 7.73782
r31 net_15 net_16 6.95186
r32 net_16 sink16_B1 6.62579
r33 net_8 net_17 8.62799
r34 net_17 sink17_A 10.28
r35 net_9 net_18 15.0258
r36 net_18 sink18_A 14.0127
