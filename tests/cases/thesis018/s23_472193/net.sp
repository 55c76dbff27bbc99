* Case thesis018/s23_472193: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.43994e-15
c2 net_1 0 1.4041e-15
c3 sink1_A 0 5.18332e-16
c4 net_2 0 2.84808e-15
c5 sink2_A 0 2.60954e-16
c6 net_3 0 9.11544e-16
c7 sink3_A 0 4.87615e-16
c8 net_4 0 7.18069e-16
c9 sink4_B1 0 2.25238e-16
c10 net_5 0 2.93099e-15
c11 sink5_B1 0 2.43721e-16
c12 net_6 0 9.59017e-16
c13 sink6_A 0 3.08218e-16
c14 net_7 0 7.24655e-16
c15 sink7_A 0 2.79105e-16
c16 net_8 0 1.77481e-15
c17 sink8_A 0 3.85772e-16
c18 net_9 0 2.06777e-15
c19 sink9_A 0 4.38806e-16
c20 net_10 0 2.14203e-15
c21 sink10_B1 0 6.20218e-16
c22 net_11 0 7.47752e-16
c23 sink11_A1 0 3.35519e-16
c24 net_12 0 5.79789e-16
c25 sink12_A 0 3.18391e-16
c26 net_13 0 4.75047e-16
c27 sink13_A1 0 2.51752e-16
c28 net_14 0 9.13661e-16
c29 sink14_A 0 3.72495e-16
c30 net_15 0 8.89673e-16
c31 sink15_A1 0 3.16453e-16
c32 net_16 0 1.72888e-15
c33 sink16_A 0 5.47362e-16
c34 net_17 0 1.1381e-15
c35 sink17_A 0 6.08585e-16
c36 net_18 0 1.04797e-15
c37 sink18_A 0 7.20233e-16
c38 net_19 0 7.02987e-16
c39 sink19_A 0 4.5393e-16
c40 net_20 0 7.3514e-16
c41 sink20_B1 0 5.10236e-16
c42 net_21 0 9.47279e-16
c43 sink21_A 0 2.30022e-16
c44 net_22 0 1.03751e-15
c45 sink22_B 0 3.4359e-16
c46 net_23 0 1.07507e-15
c47 sink23_B 0 5.0596e-16
r1 driver_Y net_1 0.783308
r2 net_1 sink1_A 0.893578
r3 net_1 net_2 0.743707
r4 net_2 sink2_A 0.449871
r5 driver_Y net_3 0.730833
r6 net_3 sink3_A 0.840623
r7 driver_Y net_4 0.464665
r8 net_4 sink4_B1 0.388298
r9 net_2 net_5 0.985708
r10 net_5 sink5_B1 0.420162
r11 net_2 net_6 1.12194
r12 net_6 sink6_A 0.531353
r13 net_2 net_7 0.768106
r14 net_7 sink7_A 0.481162
r15 net_5 net_8 0.809556
r16 net_8 sink8_A 0.665051
r17 net_8 net_9 0.874413
r18 net_9 sink9_A 0.756479
r19 net_5 net_10 0.936383
r20 net_10 sink10_B1 1.06922
r21 net_8 net_11 0.710668
r22 net_11 sink11_A1 0.578418
r23 net_10 net_12 0.450638
r24 net_12 sink12_A 0.548889
r25 net_4 net_13 0.38495
r26 net_13 sink13_A1 0.434008
r27 driver_Y net_14 0.503581
r28 net_14 sink14_A 0.642163
r29 net_5 net_15 0.988202
r30 net_15 sink15_A1 0.54555
r31 net_2 net_16 0.8406
r32 net_16 sink16_A 0.943625
r33 net_5 net_17 0.912865
r34 net_17 sink17_A 1.04917
r35 net_9 net_18 0.564998
r36 net_18 sink18_A 1.24164
r37 net_14 net_19 0.429362
r38 net_19 sink19_A 0.782552
r39 net_9 net_20 0.387722
r40 net_20 sink20_B1 0.879622
r41 net_10 net_21 1.23651
r42 net_21 sink21_A 0.396547
r43 net_16 net_22 1.19628
r44 net_22 sink22_B 0.592332
r45 net_9 net_23 0.981125
r46 net_23 sink23_B 0.872249
