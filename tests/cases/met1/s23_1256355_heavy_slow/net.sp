* Case met1/s23_1256355_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.7778e-14
c2 net_1 0 8.03954e-14
c3 sink1_A 0 1.11192e-14
c4 net_2 0 4.24363e-14
c5 sink2_A 0 1.157e-14
c6 net_3 0 2.30152e-14
c7 sink3_A 0 1.03522e-14
c8 net_4 0 1.32832e-14
c9 sink4_A2 0 5.52087e-15
c10 net_5 0 5.0887e-14
c11 sink5_A 0 1.46322e-14
c12 net_6 0 1.25344e-14
c13 sink6_A1 0 7.11746e-15
c14 net_7 0 5.42585e-14
c15 sink7_A 0 1.34797e-14
c16 net_8 0 3.24242e-14
c17 sink8_A 0 1.08858e-14
c18 net_9 0 2.6897e-14
c19 sink9_A 0 4.6693e-15
c20 net_10 0 3.94387e-14
c21 sink10_A1 0 1.19583e-14
c22 net_11 0 1.17851e-14
c23 sink11_A 0 4.0094e-15
c24 net_12 0 3.52189e-14
c25 sink12_A 0 1.40078e-14
c26 net_13 0 1.00291e-14
c27 sink13_A2 0 5.05461e-15
c28 net_14 0 2.58163e-14
c29 sink14_A2 0 1.31758e-14
c30 net_15 0 2.03282e-14
c31 sink15_A 0 6.7533e-15
c32 net_16 0 2.24912e-14
c33 sink16_A2 0 7.54036e-15
c34 net_17 0 1.68133e-14
c35 sink17_B 0 8.47525e-15
c36 net_18 0 1.57453e-14
c37 sink18_A 0 6.71474e-15
c38 net_19 0 1.48482e-14
c39 sink19_B 0 4.02512e-15
c40 net_20 0 2.26646e-14
c41 sink20_B 0 1.49405e-14
c42 net_21 0 1.93587e-14
c43 sink21_A 0 5.40511e-15
c44 net_22 0 2.46285e-14
c45 sink22_A1 0 1.46346e-14
c46 net_23 0 2.71987e-14
c47 sink23_A 0 1.48378e-14
r1 driver_Y net_1 205.569
r2 net_1 sink1_A 234.306
r3 net_1 net_2 209.448
r4 net_2 sink2_A 243.804
r5 net_1 net_3 103.265
r6 net_3 sink3_A 218.143
r7 net_3 net_4 163.569
r8 net_4 sink4_A2 116.336
r9 net_1 net_5 209.466
r10 net_5 sink5_A 308.331
r11 driver_Y net_6 114.147
r12 net_6 sink6_A1 149.98
r13 net_2 net_7 183.18
r14 net_7 sink7_A 284.047
r15 net_1 net_8 314.514
r16 net_8 sink8_A 229.387
r17 net_2 net_9 257.792
r18 net_9 sink9_A 98.392
r19 net_1 net_10 312.71
r20 net_10 sink10_A1 251.986
r21 net_7 net_11 163.85
r22 net_11 sink11_A 84.4866
r23 net_7 net_12 284.2
r24 net_12 sink12_A 295.174
r25 net_1 net_13 104.824
r26 net_13 sink13_A2 106.511
r27 net_10 net_14 266.362
r28 net_14 sink14_A2 277.643
r29 driver_Y net_15 286.053
r30 net_15 sink15_A 142.306
r31 net_8 net_16 139.346
r32 net_16 sink16_A2 158.891
r33 net_16 net_17 175.7
r34 net_17 sink17_B 178.591
r35 driver_Y net_18 190.292
r36 net_18 sink18_A 141.494
r37 net_7 net_19 228.066
r38 net_19 sink19_B 84.8178
r39 net_12 net_20 162.763
r40 net_20 sink20_B 314.828
r41 net_5 net_21 294.032
r42 net_21 sink21_A 113.897
r43 net_9 net_22 210.594
r44 net_22 sink22_A1 308.382
r45 net_5 net_23 260.469
r46 net_23 sink23_A 312.665
