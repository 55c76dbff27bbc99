* Case thesis018/s23_2280963_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.47566e-14
c2 net_1 0 2.98077e-14
c3 sink1_A2 0 5.8848e-15
c4 net_2 0 2.33338e-14
c5 sink2_A2 0 7.92711e-15
c6 net_3 0 2.19263e-14
c7 sink3_B1 0 6.48646e-15
c8 net_4 0 3.80767e-14
c9 sink4_A 0 1.06732e-14
c10 net_5 0 3.72598e-14
c11 sink5_A2 0 1.07988e-14
c12 net_6 0 1.65285e-14
c13 sink6_A 0 1.28709e-14
c14 net_7 0 1.40854e-14
c15 sink7_A 0 3.8166e-15
c16 net_8 0 3.50177e-14
c17 sink8_B1 0 6.51933e-15
c18 net_9 0 2.51652e-14
c19 sink9_B1 0 8.52197e-15
c20 net_10 0 1.76941e-14
c21 sink10_A 0 6.92165e-15
c22 net_11 0 2.66731e-14
c23 sink11_A 0 1.21113e-14
c24 net_12 0 1.0271e-14
c25 sink12_A 0 3.53387e-15
c26 net_13 0 1.72932e-14
c27 sink13_A1 0 1.07752e-14
c28 net_14 0 4.17719e-14
c29 sink14_A 0 1.04682e-14
c30 net_15 0 2.96835e-14
c31 sink15_A 0 1.01923e-14
c32 net_16 0 1.55616e-14
c33 sink16_B1 0 3.9911e-15
c34 net_17 0 2.78324e-14
c35 sink17_A 0 1.08654e-14
c36 net_18 0 1.34216e-14
c37 sink18_B1 0 3.94842e-15
c38 net_19 0 1.45532e-14
c39 sink19_A1 0 5.6333e-15
c40 net_20 0 2.4042e-14
c41 sink20_A 0 1.22699e-14
c42 net_21 0 1.41533e-14
c43 sink21_A 0 6.59295e-15
c44 net_22 0 2.25626e-14
c45 sink22_B1 0 1.06678e-14
c46 net_23 0 1.73759e-14
c47 sink23_A 0 6.41389e-15
r1 driver_Y net_1 11.3951
r2 net_1 sink1_A2 10.1451
r3 net_1 net_2 9.45974
r4 net_2 sink2_A2 13.6659
r5 net_2 net_3 17.1005
r6 net_3 sink3_B1 11.1823
r7 driver_Y net_4 7.73907
r8 net_4 sink4_A 18.4
r9 net_4 net_5 8.14846
r10 net_5 sink5_A2 18.6165
r11 driver_Y net_6 6.3055
r12 net_6 sink6_A 22.1888
r13 net_3 net_7 9.51695
r14 net_7 sink7_A 6.57962
r15 net_4 net_8 20.1182
r16 net_8 sink8_B1 11.239
r17 net_7 net_9 8.18598
r18 net_9 sink9_B1 14.6914
r19 net_5 net_10 18.5711
r20 net_10 sink10_A 11.9326
r21 net_1 net_11 8.77259
r22 net_11 sink11_A 20.8793
r23 net_1 net_12 11.6145
r24 net_12 sink12_A 6.09222
r25 net_4 net_13 11.2366
r26 net_13 sink13_A1 18.5759
r27 net_8 net_14 9.06454
r28 net_14 sink14_A 18.0466
r29 net_14 net_15 13.3073
r30 net_15 sink15_A 17.571
r31 net_8 net_16 19.947
r32 net_16 sink16_B1 6.88046
r33 net_14 net_17 16.2167
r34 net_17 sink17_A 18.7314
r35 net_11 net_18 16.3312
r36 net_18 sink18_B1 6.80688
r37 net_14 net_19 15.3775
r38 net_19 sink19_A1 9.71152
r39 net_15 net_20 20.2946
r40 net_20 sink20_A 21.1526
r41 net_17 net_21 13.0337
r42 net_21 sink21_A 11.3659
r43 net_9 net_22 20.5061
r44 net_22 sink22_B1 18.3907
r45 net_5 net_23 18.898
r46 net_23 sink23_A 11.0572
