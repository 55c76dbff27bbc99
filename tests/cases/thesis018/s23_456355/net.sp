* Case thesis018/s23_456355: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.63797e-16
c2 net_1 0 1.71345e-15
c3 sink1_B1 0 2.90759e-16
c4 net_2 0 1.27745e-15
c5 sink2_A 0 2.24398e-16
c6 net_3 0 6.6179e-16
c7 sink3_A 0 3.35584e-16
c8 net_4 0 2.32848e-15
c9 sink4_B1 0 5.48713e-16
c10 net_5 0 1.15546e-15
c11 sink5_A 0 5.08958e-16
c12 net_6 0 1.49274e-15
c13 sink6_A 0 3.95515e-16
c14 net_7 0 1.44618e-15
c15 sink7_A 0 2.90068e-16
c16 net_8 0 6.72828e-16
c17 sink8_A 0 4.68151e-16
c18 net_9 0 6.71147e-16
c19 sink9_A1 0 3.42199e-16
c20 net_10 0 2.78884e-15
c21 sink10_A 0 4.79627e-16
c22 net_11 0 1.322e-15
c23 sink11_A 0 2.55451e-16
c24 net_12 0 1.52049e-15
c25 sink12_A 0 2.43154e-16
c26 net_13 0 1.73326e-15
c27 sink13_A 0 2.49341e-16
c28 net_14 0 7.48482e-16
c29 sink14_A 0 2.10725e-16
c30 net_15 0 9.66586e-16
c31 sink15_A 0 4.54706e-16
c32 net_16 0 6.29089e-16
c33 sink16_A 0 2.26317e-16
c34 net_17 0 4.88797e-16
c35 sink17_A 0 1.88116e-16
c36 net_18 0 8.36327e-16
c37 sink18_B 0 2.93457e-16
c38 net_19 0 8.06593e-16
c39 sink19_A2 0 3.35232e-16
c40 net_20 0 7.44431e-16
c41 sink20_A2 0 3.2736e-16
c42 net_21 0 8.13366e-16
c43 sink21_A 0 3.77243e-16
c44 net_22 0 5.9123e-16
c45 sink22_A 0 1.88672e-16
c46 net_23 0 9.73188e-16
c47 sink23_A 0 5.40921e-16
r1 driver_Y net_1 0.803186
r2 net_1 sink1_B1 0.501253
r3 driver_Y net_2 0.685956
r4 net_2 sink2_A 0.38685
r5 net_2 net_3 0.562362
r6 net_3 sink3_A 0.57853
r7 net_1 net_4 0.746136
r8 net_4 sink4_B1 0.945953
r9 net_4 net_5 0.761684
r10 net_5 sink5_A 0.877417
r11 net_4 net_6 0.96449
r12 net_6 sink6_A 0.681849
r13 net_4 net_7 0.595925
r14 net_7 sink7_A 0.500062
r15 net_5 net_8 0.352853
r16 net_8 sink8_A 0.807068
r17 net_2 net_9 0.567089
r18 net_9 sink9_A1 0.589934
r19 net_7 net_10 0.959287
r20 net_10 sink10_A 0.826853
r21 net_7 net_11 0.43786
r22 net_11 sink11_A 0.440384
r23 net_10 net_12 0.762868
r24 net_12 sink12_A 0.419186
r25 net_1 net_13 0.903318
r26 net_13 sink13_A 0.429851
r27 net_6 net_14 0.927066
r28 net_14 sink14_A 0.363279
r29 net_11 net_15 0.882456
r30 net_15 sink15_A 0.783889
r31 net_10 net_16 0.694358
r32 net_16 sink16_A 0.39016
r33 net_11 net_17 0.518358
r34 net_17 sink17_A 0.324302
r35 net_13 net_18 0.93588
r36 net_18 sink18_B 0.505906
r37 net_10 net_19 0.812602
r38 net_19 sink19_A2 0.577922
r39 net_13 net_20 0.719009
r40 net_20 sink20_A2 0.564352
r41 net_10 net_21 0.751854
r42 net_21 sink21_A 0.650347
r43 net_12 net_22 0.693991
r44 net_22 sink22_A 0.32526
r45 net_12 net_23 0.745206
r46 net_23 sink23_A 0.932521
