* Case met1/s18_844386: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.04312e-15
c2 net_1 0 1.12005e-14
c3 sink1_A1 0 2.03849e-15
c4 net_2 0 4.56225e-15
c5 sink2_B 0 9.13206e-16
c6 net_3 0 7.50064e-15
c7 sink3_A1 0 2.49173e-15
c8 net_4 0 7.88675e-15
c9 sink4_A 0 1.28464e-15
c10 net_5 0 5.61058e-15
c11 sink5_A 0 1.99085e-15
c12 net_6 0 4.53686e-15
c13 sink6_A2 0 7.09709e-16
c14 net_7 0 3.07492e-15
c15 sink7_A2 0 1.61842e-15
c16 net_8 0 2.64765e-15
c17 sink8_A 0 1.35274e-15
c18 net_9 0 3.03255e-15
c19 sink9_B 0 1.45309e-15
c20 net_10 0 3.78975e-15
c21 sink10_A2 0 1.96994e-15
c22 net_11 0 2.27751e-15
c23 sink11_B1 0 8.15105e-16
c24 net_12 0 4.54392e-15
c25 sink12_A 0 2.50536e-15
c26 net_13 0 4.79064e-15
c27 sink13_A 0 2.59768e-15
c28 net_14 0 3.8275e-15
c29 sink14_A 0 1.8084e-15
c30 net_15 0 5.56894e-15
c31 sink15_A 0 2.00132e-15
c32 net_16 0 1.96582e-15
c33 sink16_A 0 1.16619e-15
c34 net_17 0 4.52955e-15
c35 sink17_A 0 1.93975e-15
c36 net_18 0 2.96911e-15
c37 sink18_A2 0 1.74343e-15
r1 driver_Y net_1 21.5249
r2 net_1 sink1_A1 42.9554
r3 net_1 net_2 27.5435
r4 net_2 sink2_B 19.2432
r5 net_1 net_3 20.9909
r6 net_3 sink3_A1 52.506
r7 net_1 net_4 35.1485
r8 net_4 sink4_A 27.07
r9 net_4 net_5 33.7287
r10 net_5 sink5_A 41.9515
r11 driver_Y net_6 32.9806
r12 net_6 sink6_A2 14.9551
r13 driver_Y net_7 30.6917
r14 net_7 sink7_A2 34.1035
r15 net_4 net_8 27.2864
r16 net_8 sink8_A 28.5052
r17 net_1 net_9 33.2825
r18 net_9 sink9_B 30.6197
r19 net_3 net_10 38.3472
r20 net_10 sink10_A2 41.5107
r21 net_6 net_11 30.8159
r22 net_11 sink11_B1 17.176
r23 net_4 net_12 42.9569
r24 net_12 sink12_A 52.7932
r25 net_3 net_13 46.2102
r26 net_13 sink13_A 54.7387
r27 net_5 net_14 42.5466
r28 net_14 sink14_A 38.1069
r29 net_2 net_15 49.3495
r30 net_15 sink15_A 42.1721
r31 net_6 net_16 16.8498
r32 net_16 sink16_A 24.5741
r33 net_1 net_17 54.5724
r34 net_17 sink17_A 40.8747
r35 net_15 net_18 25.8276
r36 net_18 sink18_A2 36.7378
