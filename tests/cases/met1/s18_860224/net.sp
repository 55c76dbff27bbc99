* Case met1/s18_860224: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.32676e-15
c2 net_1 0 7.66538e-15
c3 sink1_B1 0 1.09197e-15
c4 net_2 0 6.42374e-15
c5 sink2_A2 0 1.76859e-15
c6 net_3 0 4.79619e-15
c7 sink3_A2 0 7.84585e-16
c8 net_4 0 5.05554e-15
c9 sink4_A 0 1.04122e-15
c10 net_5 0 3.04249e-15
c11 sink5_B1 0 1.44814e-15
c12 net_6 0 1.963e-15
c13 sink6_B1 0 1.0801e-15
c14 net_7 0 6.39242e-15
c15 sink7_A1 0 1.28662e-15
c16 net_8 0 2.45421e-15
c17 sink8_A 0 1.33071e-15
c18 net_9 0 3.33553e-15
c19 sink9_A 0 1.31737e-15
c20 net_10 0 3.50359e-15
c21 sink10_A1 0 1.95372e-15
c22 net_11 0 2.69955e-15
c23 sink11_A 0 1.66345e-15
c24 net_12 0 3.5236e-15
c25 sink12_A 0 1.80455e-15
c26 net_13 0 5.80932e-15
c27 sink13_A1 0 1.50267e-15
c28 net_14 0 3.48516e-15
c29 sink14_B1 0 1.52443e-15
c30 net_15 0 3.12882e-15
c31 sink15_A2 0 1.69767e-15
c32 net_16 0 1.99653e-15
c33 sink16_A2 0 1.02583e-15
c34 net_17 0 2.8646e-15
c35 sink17_A 0 1.65188e-15
c36 net_18 0 2.48518e-15
c37 sink18_A 0 1.26084e-15
r1 driver_Y net_1 37.5492
r2 net_1 sink1_B1 23.0102
r3 net_1 net_2 38.9431
r4 net_2 sink2_A2 37.2679
r5 driver_Y net_3 42.0378
r6 net_3 sink3_A2 16.5329
r7 net_3 net_4 23.2191
r8 net_4 sink4_A 21.9406
r9 net_2 net_5 33.5964
r10 net_5 sink5_B1 30.5154
r11 net_4 net_6 18.6047
r12 net_6 sink6_B1 22.76
r13 net_4 net_7 20.9338
r14 net_7 sink7_A1 27.1117
r15 net_7 net_8 23.6747
r16 net_8 sink8_A 28.0408
r17 net_7 net_9 42.527
r18 net_9 sink9_A 27.7597
r19 driver_Y net_10 32.6592
r20 net_10 sink10_A1 41.169
r21 net_4 net_11 21.8328
r22 net_11 sink11_A 35.0525
r23 net_1 net_12 36.2239
r24 net_12 sink12_A 38.0258
r25 net_3 net_13 19.2762
r26 net_13 sink13_A1 31.6645
r27 net_13 net_14 41.3167
r28 net_14 sink14_B1 32.1229
r29 net_13 net_15 30.1574
r30 net_15 sink15_A2 35.7735
r31 net_7 net_16 20.4547
r32 net_16 sink16_A2 21.6164
r33 net_2 net_17 25.5546
r34 net_17 sink17_A 34.8086
r35 net_1 net_18 25.7994
r36 net_18 sink18_A 26.5686
