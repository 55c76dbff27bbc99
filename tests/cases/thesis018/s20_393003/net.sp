* Case thesis018/s20_393003: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.4806e-15
c2 net_1 0 3.82503e-15
c3 sink1_A1 0 1.04208e-15
c4 net_2 0 1.90158e-15
c5 sink2_A 0 8.49179e-16
c6 net_3 0 3.67442e-15
c7 sink3_A2 0 1.24144e-15
c8 net_4 0 2.42248e-15
c9 sink4_A 0 3.64422e-16
c10 net_5 0 2.01028e-15
c11 sink5_B 0 5.40866e-16
c12 net_6 0 2.24847e-15
c13 sink6_A1 0 1.09536e-15
c14 net_7 0 2.65276e-15
c15 sink7_A2 0 9.01301e-16
c16 net_8 0 2.72514e-15
c17 sink8_A 0 1.21514e-15
c18 net_9 0 2.27966e-15
c19 sink9_A 0 3.59349e-16
c20 net_10 0 1.77237e-15
c21 sink10_A 0 1.16166e-15
c22 net_11 0 1.78789e-15
c23 sink11_A 0 6.36384e-16
c24 net_12 0 1.49895e-15
c25 sink12_A2 0 6.19072e-16
c26 net_13 0 2.38274e-15
c27 sink13_B1 0 8.96102e-16
c28 net_14 0 1.06469e-15
c29 sink14_B 0 3.64203e-16
c30 net_15 0 2.47533e-15
c31 sink15_A1 0 1.24549e-15
c32 net_16 0 1.524e-15
c33 sink16_A1 0 8.91367e-16
c34 net_17 0 1.68877e-15
c35 sink17_A 0 4.89486e-16
c36 net_18 0 1.67656e-15
c37 sink18_A 0 9.76787e-16
c38 net_19 0 2.18406e-15
c39 sink19_A 0 1.2208e-15
c40 net_20 0 1.64585e-15
c41 sink20_A 0 1.24781e-15
r1 driver_Y net_1 1.77226
r2 net_1 sink1_A1 1.79649
r3 net_1 net_2 1.1281
r4 net_2 sink2_A 1.46394
r5 net_1 net_3 1.89732
r6 net_3 sink3_A2 2.14019
r7 driver_Y net_4 1.76102
r8 net_4 sink4_A 0.628245
r9 net_4 net_5 0.704115
r10 net_5 sink5_B 0.932425
r11 driver_Y net_6 0.935065
r12 net_6 sink6_A1 1.88835
r13 net_5 net_7 1.82909
r14 net_7 sink7_A2 1.5538
r15 driver_Y net_8 1.39557
r16 net_8 sink8_A 2.09484
r17 net_7 net_9 1.19034
r18 net_9 sink9_A 0.619499
r19 net_6 net_10 1.05283
r20 net_10 sink10_A 2.00264
r21 net_4 net_11 1.08286
r22 net_11 sink11_A 1.09709
r23 driver_Y net_12 1.51686
r24 net_12 sink12_A2 1.06725
r25 net_11 net_13 0.902284
r26 net_13 sink13_B1 1.54483
r27 net_8 net_14 1.2076
r28 net_14 sink14_B 0.627868
r29 net_9 net_15 2.12018
r30 net_15 sink15_A1 2.14716
r31 net_3 net_16 1.09063
r32 net_16 sink16_A1 1.53667
r33 driver_Y net_17 2.06751
r34 net_17 sink17_A 0.843849
r35 net_3 net_18 1.20637
r36 net_18 sink18_A 1.68393
r37 net_13 net_19 1.66061
r38 net_19 sink19_A 2.10459
r39 net_2 net_20 0.686193
r40 net_20 sink20_A 2.15117
