* Case thesis018/s23_1264274_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.09746e-14
c2 net_1 0 6.75697e-14
c3 sink1_A2 0 1.09492e-14
c4 net_2 0 3.69627e-14
c5 sink2_A 0 1.39599e-14
c6 net_3 0 3.21701e-14
c7 sink3_A 0 1.06804e-14
c8 net_4 0 2.08376e-14
c9 sink4_A1 0 1.24878e-14
c10 net_5 0 4.75874e-14
c11 sink5_A 0 9.89727e-15
c12 net_6 0 2.05013e-14
c13 sink6_A 0 1.46088e-14
c14 net_7 0 2.11247e-14
c15 sink7_A 0 6.06569e-15
c16 net_8 0 1.45098e-14
c17 sink8_A2 0 4.58885e-15
c18 net_9 0 2.96842e-14
c19 sink9_B1 0 1.43123e-14
c20 net_10 0 2.97852e-14
c21 sink10_A1 0 6.79146e-15
c22 net_11 0 3.06563e-14
c23 sink11_B 0 4.4202e-15
c24 net_12 0 3.01857e-14
c25 sink12_A2 0 1.49076e-14
c26 net_13 0 5.09261e-14
c27 sink13_B 0 1.14099e-14
c28 net_14 0 2.7195e-14
c29 sink14_A 0 1.31534e-14
c30 net_15 0 2.40345e-14
c31 sink15_A 0 1.43004e-14
c32 net_16 0 2.28217e-14
c33 sink16_A1 0 1.08277e-14
c34 net_17 0 2.0574e-14
c35 sink17_B 0 6.14379e-15
c36 net_18 0 2.2142e-14
c37 sink18_A 0 5.5862e-15
c38 net_19 0 2.55625e-14
c39 sink19_B1 0 8.38116e-15
c40 net_20 0 2.01765e-14
c41 sink20_B 0 1.01901e-14
c42 net_21 0 2.39025e-14
c43 sink21_A2 0 1.2753e-14
c44 net_22 0 1.90933e-14
c45 sink22_A2 0 1.25159e-14
c46 net_23 0 2.02681e-14
c47 sink23_A1 0 1.09863e-14
r1 driver_Y net_1 9.28691
r2 net_1 sink1_A2 18.8758
r3 net_1 net_2 15.3345
r4 net_2 sink2_A 24.0662
r5 net_2 net_3 7.54012
r6 net_3 sink3_A 18.4125
r7 driver_Y net_4 14.3947
r8 net_4 sink4_A1 21.5284
r9 driver_Y net_5 12.4775
r10 net_5 sink5_A 17.0624
r11 net_5 net_6 10.1583
r12 net_6 sink6_A 25.1849
r13 net_1 net_7 14.622
r14 net_7 sink7_A 10.4569
r15 net_3 net_8 17.1033
r16 net_8 sink8_A2 7.91094
r17 net_1 net_9 26.5004
r18 net_9 sink9_B1 24.6736
r19 net_1 net_10 18.6174
r20 net_10 sink10_A1 11.7081
r21 net_10 net_11 21.0226
r22 net_11 sink11_B 7.62021
r23 net_5 net_12 26.3388
r24 net_12 sink12_A2 25.6999
r25 net_1 net_13 13.2497
r26 net_13 sink13_B 19.6701
r27 net_11 net_14 24.207
r28 net_14 sink14_A 22.6758
r29 net_2 net_15 16.781
r30 net_15 sink15_A 24.6532
r31 net_13 net_16 20.6771
r32 net_16 sink16_A1 18.6665
r33 net_13 net_17 24.877
r34 net_17 sink17_B 10.5916
r35 net_13 net_18 9.32014
r36 net_18 sink18_A 9.63033
r37 net_3 net_19 12.4038
r38 net_19 sink19_B1 14.4487
r39 net_19 net_20 17.216
r40 net_20 sink20_B 17.5672
r41 net_18 net_21 19.2212
r42 net_21 sink21_A2 21.9855
r43 net_7 net_22 11.339
r44 net_22 sink22_A2 21.5768
r45 net_5 net_23 16.0013
r46 net_23 sink23_A1 18.9399
