* Case met1/s20_907738: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.80484e-15
c2 net_1 0 1.51359e-15
c3 sink1_A2 0 1.01573e-15
c4 net_2 0 3.63211e-15
c5 sink2_B 0 5.99132e-16
c6 net_3 0 2.17209e-15
c7 sink3_A 0 5.41953e-16
c8 net_4 0 3.03998e-15
c9 sink4_A 0 5.96791e-16
c10 net_5 0 5.10327e-15
c11 sink5_B 0 6.95369e-16
c12 net_6 0 1.95046e-15
c13 sink6_A 0 1.17479e-15
c14 net_7 0 2.75757e-15
c15 sink7_A 0 1.0014e-15
c16 net_8 0 2.64196e-15
c17 sink8_A 0 8.37242e-16
c18 net_9 0 2.71961e-15
c19 sink9_A 0 8.93453e-16
c20 net_10 0 1.74291e-15
c21 sink10_A 0 6.39531e-16
c22 net_11 0 1.5495e-15
c23 sink11_B1 0 7.15965e-16
c24 net_12 0 2.86988e-15
c25 sink12_A2 0 9.7804e-16
c26 net_13 0 2.01941e-15
c27 sink13_A 0 1.1066e-15
c28 net_14 0 2.85035e-15
c29 sink14_A 0 7.3149e-16
c30 net_15 0 2.04995e-15
c31 sink15_B1 0 1.08763e-15
c32 net_16 0 1.56618e-15
c33 sink16_A2 0 4.58101e-16
c34 net_17 0 1.0507e-15
c35 sink17_B1 0 4.68057e-16
c36 net_18 0 1.93348e-15
c37 sink18_B1 0 1.19457e-15
c38 net_19 0 1.72236e-15
c39 sink19_A 0 1.17681e-15
c40 net_20 0 1.37512e-15
c41 sink20_A2 0 3.79916e-16
r1 driver_Y net_1 10.4909
r2 net_1 sink1_A2 21.4036
r3 driver_Y net_2 23.2745
r4 net_2 sink2_B 12.625
r5 driver_Y net_3 11.0998
r6 net_3 sink3_A 11.4201
r7 driver_Y net_4 15.6346
r8 net_4 sink4_A 12.5757
r9 net_2 net_5 24.2918
r10 net_5 sink5_B 14.6529
r11 net_2 net_6 16.3449
r12 net_6 sink6_A 24.7553
r13 net_5 net_7 13.3284
r14 net_7 sink7_A 21.1016
r15 driver_Y net_8 21.5137
r16 net_8 sink8_A 17.6425
r17 net_5 net_9 26.2035
r18 net_9 sink9_A 18.8269
r19 net_3 net_10 23.2506
r20 net_10 sink10_A 13.4763
r21 net_5 net_11 17.5643
r22 net_11 sink11_B1 15.0869
r23 net_8 net_12 16.5156
r24 net_12 sink12_A2 20.6094
r25 driver_Y net_13 19.2347
r26 net_13 sink13_A 23.3184
r27 net_7 net_14 23.6779
r28 net_14 sink14_A 15.414
r29 net_4 net_15 20.2781
r30 net_15 sink15_B1 22.9186
r31 net_12 net_16 23.3495
r32 net_16 sink16_A2 9.65317
r33 net_9 net_17 12.2775
r34 net_17 sink17_B1 9.86296
r35 net_4 net_18 15.5704
r36 net_18 sink18_B1 25.1721
r37 net_5 net_19 11.4958
r38 net_19 sink19_A 24.7979
r39 net_14 net_20 20.9709
r40 net_20 sink20_A2 8.00564
