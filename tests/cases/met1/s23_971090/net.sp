* Case met1/s23_971090: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.17521e-15
c2 net_1 0 3.62711e-15
c3 sink1_A 0 1.11008e-15
c4 net_2 0 4.48196e-15
c5 sink2_A1 0 7.96831e-16
c6 net_3 0 3.95867e-15
c7 sink3_B 0 1.03373e-15
c8 net_4 0 3.27551e-15
c9 sink4_B1 0 5.03012e-16
c10 net_5 0 5.741e-15
c11 sink5_A 0 9.54952e-16
c12 net_6 0 2.57052e-15
c13 sink6_B 0 6.18645e-16
c14 net_7 0 4.18079e-15
c15 sink7_A1 0 1.30473e-15
c16 net_8 0 3.03435e-15
c17 sink8_B1 0 1.45172e-15
c18 net_9 0 4.07309e-15
c19 sink9_B1 0 1.43688e-15
c20 net_10 0 3.3541e-15
c21 sink10_A 0 1.66016e-15
c22 net_11 0 3.96258e-15
c23 sink11_A 0 1.18205e-15
c24 net_12 0 2.54526e-15
c25 sink12_A 0 1.64828e-15
c26 net_13 0 2.95969e-15
c27 sink13_B 0 1.30145e-15
c28 net_14 0 1.24144e-15
c29 sink14_A 0 5.18219e-16
c30 net_15 0 3.12375e-15
c31 sink15_B 0 1.5915e-15
c32 net_16 0 1.10151e-15
c33 sink16_A 0 5.26594e-16
c34 net_17 0 3.20095e-15
c35 sink17_B 0 5.2151e-16
c36 net_18 0 1.4197e-15
c37 sink18_A 0 8.38573e-16
c38 net_19 0 1.63533e-15
c39 sink19_A2 0 8.62899e-16
c40 net_20 0 3.23343e-15
c41 sink20_A 0 1.17279e-15
c42 net_21 0 1.24432e-15
c43 sink21_A 0 5.31937e-16
c44 net_22 0 2.55938e-15
c45 sink22_A 0 1.62354e-15
c46 net_23 0 1.78319e-15
c47 sink23_B 0 7.35261e-16
r1 driver_Y net_1 20.1489
r2 net_1 sink1_A 23.3917
r3 net_1 net_2 19.1426
r4 net_2 sink2_A1 16.7909
r5 driver_Y net_3 25.6874
r6 net_3 sink3_B 21.7829
r7 net_1 net_4 13.7478
r8 net_4 sink4_B1 10.5995
r9 net_4 net_5 32.5599
r10 net_5 sink5_A 20.1229
r11 net_2 net_6 24.2102
r12 net_6 sink6_B 13.0362
r13 net_2 net_7 34.3007
r14 net_7 sink7_A1 27.4934
r15 net_6 net_8 16.92
r16 net_8 sink8_B1 30.5908
r17 net_8 net_9 16.4293
r18 net_9 sink9_B1 30.2782
r19 net_9 net_10 19.4182
r20 net_10 sink10_A 34.983
r21 net_7 net_11 26.304
r22 net_11 sink11_A 24.9082
r23 net_5 net_12 18.9014
r24 net_12 sink12_A 34.7327
r25 net_9 net_13 19.7029
r26 net_13 sink13_B 27.4243
r27 net_13 net_14 15.2398
r28 net_14 sink14_A 10.92
r29 net_11 net_15 32.2878
r30 net_15 sink15_B 33.5362
r31 net_4 net_16 12.1148
r32 net_16 sink16_A 11.0964
r33 net_5 net_17 34.3795
r34 net_17 sink17_B 10.9893
r35 net_3 net_18 12.2455
r36 net_18 sink18_A 17.6705
r37 net_10 net_19 16.2768
r38 net_19 sink19_A2 18.1831
r39 net_3 net_20 23.7018
r40 net_20 sink20_A 24.7133
r41 net_5 net_21 15.0113
r42 net_21 sink21_A 11.209
r43 net_20 net_22 19.7202
r44 net_22 sink22_A 34.2115
r45 net_17 net_23 22.082
r46 net_23 sink23_B 15.4935
