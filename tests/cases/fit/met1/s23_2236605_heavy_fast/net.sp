* Case met1/s23_2236605_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.81272e-14
c2 net_1 0 4.23284e-14
c3 sink1_A 0 1.55527e-14
c4 net_2 0 2.4355e-14
c5 sink2_B 0 7.24549e-15
c6 net_3 0 3.41913e-14
c7 sink3_A 0 4.29473e-15
c8 net_4 0 4.46013e-14
c9 sink4_A2 0 1.43887e-14
c10 net_5 0 2.38787e-14
c11 sink5_A 0 1.07333e-14
c12 net_6 0 5.30038e-14
c13 sink6_A 0 9.98584e-15
c14 net_7 0 3.75196e-14
c15 sink7_A 0 9.38743e-15
c16 net_8 0 5.77215e-14
c17 sink8_A1 0 1.23585e-14
c18 net_9 0 2.54737e-14
c19 sink9_A2 0 1.29978e-14
c20 net_10 0 1.78424e-14
c21 sink10_B 0 1.20519e-14
c22 net_11 0 1.81944e-14
c23 sink11_A 0 1.08752e-14
c24 net_12 0 3.35948e-14
c25 sink12_A 0 7.18062e-15
c26 net_13 0 2.29643e-14
c27 sink13_A 0 1.2217e-14
c28 net_14 0 3.6334e-14
c29 sink14_B 0 1.46012e-14
c30 net_15 0 3.67513e-14
c31 sink15_A 0 5.2121e-15
c32 net_16 0 1.98618e-14
c33 sink16_A 0 8.30003e-15
c34 net_17 0 2.22162e-14
c35 sink17_A2 0 1.42528e-14
c36 net_18 0 2.47929e-14
c37 sink18_A 0 1.11027e-14
c38 net_19 0 3.07183e-14
c39 sink19_A1 0 1.58498e-14
c40 net_20 0 1.47861e-14
c41 sink20_A 0 5.38852e-15
c42 net_21 0 1.49424e-14
c43 sink21_A 0 4.81403e-15
c44 net_22 0 2.99561e-14
c45 sink22_A 0 1.56398e-14
c46 net_23 0 2.0364e-14
c47 sink23_B1 0 1.06109e-14
r1 driver_Y net_1 209.751
r2 net_1 sink1_A 327.728
r3 driver_Y net_2 100.603
r4 net_2 sink2_B 152.678
r5 net_1 net_3 212.857
r6 net_3 sink3_A 90.499
r7 driver_Y net_4 306.315
r8 net_4 sink4_A2 303.201
r9 net_1 net_5 141.613
r10 net_5 sink5_A 226.173
r11 driver_Y net_6 186.752
r12 net_6 sink6_A 210.423
r13 net_6 net_7 249.627
r14 net_7 sink7_A 197.813
r15 net_5 net_8 135.39
r16 net_8 sink8_A1 260.42
r17 net_3 net_9 262.895
r18 net_9 sink9_A2 273.891
r19 net_4 net_10 122.018
r20 net_10 sink10_B 253.958
r21 net_3 net_11 154.231
r22 net_11 sink11_A 229.164
r23 net_7 net_12 343.177
r24 net_12 sink12_A 151.311
r25 net_6 net_13 226.469
r26 net_13 sink13_A 257.438
r27 net_2 net_14 259.931
r28 net_14 sink14_B 307.678
r29 net_4 net_15 208.309
r30 net_15 sink15_A 109.83
r31 net_6 net_16 243.631
r32 net_16 sink16_A 174.899
r33 net_15 net_17 167.807
r34 net_17 sink17_A2 300.336
r35 net_15 net_18 288.483
r36 net_18 sink18_A 233.957
r37 net_8 net_19 313.31
r38 net_19 sink19_A1 333.989
r39 net_14 net_20 198.027
r40 net_20 sink20_A 113.548
r41 net_12 net_21 213.426
r42 net_21 sink21_A 101.442
r43 net_8 net_22 301.675
r44 net_22 sink22_A 329.563
r45 net_8 net_23 205.518
r46 net_23 sink23_B1 223.594
