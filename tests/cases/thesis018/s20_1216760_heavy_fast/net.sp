* Case thesis018/s20_1216760_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.79607e-14
c2 net_1 0 1.3714e-14
c3 sink1_B1 0 2.8698e-15
c4 net_2 0 1.49322e-14
c5 sink2_A 0 3.01183e-15
c6 net_3 0 2.16258e-14
c7 sink3_A 0 2.86976e-15
c8 net_4 0 1.42026e-14
c9 sink4_A2 0 6.26034e-15
c10 net_5 0 1.46581e-14
c11 sink5_A2 0 6.0677e-15
c12 net_6 0 8.54188e-15
c13 sink6_A 0 4.82393e-15
c14 net_7 0 6.06031e-15
c15 sink7_A 0 3.13963e-15
c16 net_8 0 1.62982e-14
c17 sink8_A1 0 2.9548e-15
c18 net_9 0 4.8113e-15
c19 sink9_B1 0 2.89616e-15
c20 net_10 0 8.08948e-15
c21 sink10_B1 0 3.02387e-15
c22 net_11 0 1.65591e-14
c23 sink11_A 0 4.21261e-15
c24 net_12 0 1.33858e-14
c25 sink12_A 0 2.01967e-15
c26 net_13 0 8.93566e-15
c27 sink13_B1 0 2.43829e-15
c28 net_14 0 1.09118e-14
c29 sink14_B1 0 6.17664e-15
c30 net_15 0 9.01797e-15
c31 sink15_A 0 5.56918e-15
c32 net_16 0 6.08284e-15
c33 sink16_A1 0 4.1601e-15
c34 net_17 0 1.24163e-14
c35 sink17_A2 0 2.16942e-15
c36 net_18 0 8.00475e-15
c37 sink18_A2 0 2.58853e-15
c38 net_19 0 4.21236e-15
c39 sink19_B1 0 2.08342e-15
c40 net_20 0 1.09076e-14
c41 sink20_A 0 4.47038e-15
r1 driver_Y net_1 5.14448
r2 net_1 sink1_B1 4.9474
r3 net_1 net_2 9.10552
r4 net_2 sink2_A 5.19224
r5 driver_Y net_3 10.1011
r6 net_3 sink3_A 4.94732
r7 net_3 net_4 7.74655
r8 net_4 sink4_A2 10.7925
r9 net_1 net_5 4.44492
r10 net_5 sink5_A2 10.4604
r11 net_2 net_6 6.40957
r12 net_6 sink6_A 8.3162
r13 net_2 net_7 5.0351
r14 net_7 sink7_A 5.41257
r15 net_5 net_8 10.3644
r16 net_8 sink8_A1 5.09392
r17 net_8 net_9 3.30159
r18 net_9 sink9_B1 4.99284
r19 driver_Y net_10 8.73285
r20 net_10 sink10_B1 5.213
r21 net_3 net_11 6.32358
r22 net_11 sink11_A 7.26233
r23 net_11 net_12 8.39354
r24 net_12 sink12_A 3.48181
r25 net_12 net_13 11.2011
r26 net_13 sink13_B1 4.20349
r27 net_3 net_14 8.16317
r28 net_14 sink14_B1 10.6482
r29 net_4 net_15 5.94555
r30 net_15 sink15_A 9.60098
r31 driver_Y net_16 3.31471
r32 net_16 sink16_A1 7.1718
r33 net_11 net_17 6.56766
r34 net_17 sink17_A2 3.73997
r35 net_8 net_18 9.33728
r36 net_18 sink18_A2 4.4625
r37 driver_Y net_19 3.67019
r38 net_19 sink19_B1 3.5917
r39 net_17 net_20 11.0974
r40 net_20 sink20_A 7.7067
