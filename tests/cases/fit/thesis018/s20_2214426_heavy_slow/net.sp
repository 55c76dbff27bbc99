* Case thesis018/s20_2214426_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.33797e-14
c2 net_1 0 3.46175e-14
c3 sink1_A1 0 8.3932e-15
c4 net_2 0 2.9675e-14
c5 sink2_A 0 6.54784e-15
c6 net_3 0 1.44279e-14
c7 sink3_A1 0 6.23053e-15
c8 net_4 0 2.03087e-14
c9 sink4_B 0 8.50992e-15
c10 net_5 0 4.28585e-14
c11 sink5_B1 0 7.56938e-15
c12 net_6 0 2.88799e-14
c13 sink6_A2 0 9.21484e-15
c14 net_7 0 2.73835e-14
c15 sink7_A1 0 9.36173e-15
c16 net_8 0 2.58009e-14
c17 sink8_B 0 5.86104e-15
c18 net_9 0 7.41174e-15
c19 sink9_A 0 4.33037e-15
c20 net_10 0 1.25271e-14
c21 sink10_B1 0 7.37084e-15
c22 net_11 0 1.94668e-14
c23 sink11_A 0 9.09928e-15
c24 net_12 0 1.88206e-14
c25 sink12_A 0 8.90529e-15
c26 net_13 0 9.85528e-15
c27 sink13_A 0 4.79235e-15
c28 net_14 0 1.80989e-14
c29 sink14_A2 0 9.32963e-15
c30 net_15 0 1.42629e-14
c31 sink15_A2 0 5.40023e-15
c32 net_16 0 1.28577e-14
c33 sink16_B 0 3.41377e-15
c34 net_17 0 1.53662e-14
c35 sink17_A 0 9.6439e-15
c36 net_18 0 1.48357e-14
c37 sink18_B 0 4.74791e-15
c38 net_19 0 2.03252e-14
c39 sink19_A 0 1.01321e-14
c40 net_20 0 9.10027e-15
c41 sink20_A2 0 5.29958e-15
r1 driver_Y net_1 17.5603
r2 net_1 sink1_A1 14.4694
r3 net_1 net_2 13.4477
r4 net_2 sink2_A 11.2881
r5 net_2 net_3 9.07022
r6 net_3 sink3_A1 10.7411
r7 net_3 net_4 5.06171
r8 net_4 sink4_B 14.6707
r9 net_2 net_5 17.3521
r10 net_5 sink5_B1 13.0492
r11 driver_Y net_6 16.3292
r12 net_6 sink6_A2 15.8859
r13 net_5 net_7 13.975
r14 net_7 sink7_A1 16.1392
r15 net_5 net_8 14.3917
r16 net_8 sink8_B 10.1041
r17 net_1 net_9 5.31212
r18 net_9 sink9_A 7.46535
r19 net_1 net_10 8.88913
r20 net_10 sink10_B1 12.707
r21 net_8 net_11 9.1449
r22 net_11 sink11_A 15.6867
r23 net_7 net_12 17.0935
r24 net_12 sink12_A 15.3523
r25 net_11 net_13 8.72823
r26 net_13 sink13_A 8.26177
r27 net_5 net_14 15.1177
r28 net_14 sink14_A2 16.0838
r29 net_4 net_15 15.2787
r30 net_15 sink15_A2 9.30973
r31 driver_Y net_16 6.4159
r32 net_16 sink16_B 5.88517
r33 net_16 net_17 9.86504
r34 net_17 sink17_A 16.6256
r35 net_8 net_18 10.8386
r36 net_18 sink18_B 8.18516
r37 net_6 net_19 17.5724
r38 net_19 sink19_A 17.4673
r39 net_18 net_20 6.5522
r40 net_20 sink20_A2 9.1362
