* Case met1/s21_931495: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.00878e-16
c2 net_1 0 2.70016e-16
c3 sink1_A2 0 4.98104e-17
c4 net_2 0 2.05766e-16
c5 sink2_B 0 4.70282e-17
c6 net_3 0 1.57957e-16
c7 sink3_A 0 5.58069e-17
c8 net_4 0 1.6237e-16
c9 sink4_A 0 5.08081e-17
c10 net_5 0 3.70579e-16
c11 sink5_A 0 5.42475e-17
c12 net_6 0 1.03574e-16
c13 sink6_A2 0 5.07515e-17
c14 net_7 0 2.5863e-16
c15 sink7_A 0 5.10694e-17
c16 net_8 0 1.61438e-16
c17 sink8_A 0 5.33696e-17
c18 net_9 0 1.59945e-16
c19 sink9_A1 0 5.38121e-17
c20 net_10 0 1.05483e-16
c21 sink10_A 0 5.65722e-17
c22 net_11 0 2.07056e-16
c23 sink11_A1 0 4.94532e-17
c24 net_12 0 1.12283e-16
c25 sink12_A 0 5.75967e-17
c26 net_13 0 1.01009e-16
c27 sink13_A1 0 5.25803e-17
c28 net_14 0 1.01557e-16
c29 sink14_A 0 5.11913e-17
c30 net_15 0 1.05556e-16
c31 sink15_A 0 5.84508e-17
c32 net_16 0 1.06675e-16
c33 sink16_A 0 5.86577e-17
c34 net_17 0 1.10511e-16
c35 sink17_A2 0 5.49867e-17
c36 net_18 0 1.04123e-16
c37 sink18_A1 0 4.92378e-17
c38 net_19 0 1.09808e-16
c39 sink19_A 0 5.48194e-17
c40 net_20 0 1.10463e-16
c41 sink20_A 0 5.32731e-17
c42 net_21 0 1.06687e-16
c43 sink21_A 0 5.45554e-17
r1 driver_Y net_1 1.1319
r2 net_1 sink1_A2 1.04961
r3 net_1 net_2 1.23345
r4 net_2 sink2_B 0.990985
r5 driver_Y net_3 0.993809
r6 net_3 sink3_A 1.17597
r7 net_1 net_4 1.16177
r8 net_4 sink4_A 1.07063
r9 net_2 net_5 1.11888
r10 net_5 sink5_A 1.14311
r11 net_1 net_6 1.11308
r12 net_6 sink6_A2 1.06944
r13 net_4 net_7 1.18908
r14 net_7 sink7_A 1.07614
r15 net_5 net_8 1.19734
r16 net_8 sink8_A 1.12461
r17 net_8 net_9 1.0799
r18 net_9 sink9_A1 1.13393
r19 net_5 net_10 1.03065
r20 net_10 sink10_A 1.1921
r21 net_5 net_11 1.05249
r22 net_11 sink11_A1 1.04208
r23 net_7 net_12 1.15235
r24 net_12 sink12_A 1.21368
r25 net_7 net_13 1.02049
r26 net_13 sink13_A1 1.10798
r27 net_5 net_14 1.06132
r28 net_14 sink14_A 1.07871
r29 net_2 net_15 0.9926
r30 net_15 sink15_A 1.23168
r31 net_7 net_16 1.01183
r32 net_16 sink16_A 1.23604
r33 net_11 net_17 1.17002
r34 net_17 sink17_A2 1.15869
r35 net_9 net_18 1.15655
r36 net_18 sink18_A1 1.03755
r37 net_3 net_19 1.15872
r38 net_19 sink19_A 1.15516
r39 net_5 net_20 1.20511
r40 net_20 sink20_A 1.12258
r41 net_11 net_21 1.09852
r42 net_21 sink21_A 1.1496
