* Case met1/s12_1161327_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 9.31043e-15
c2 net_1 0 5.73593e-15
c3 sink1_A 0 3.58259e-15
c4 net_2 0 6.72753e-15
c5 sink2_A2 0 3.00159e-15
c6 net_3 0 3.3252e-15
c7 sink3_A2 0 1.6687e-15
c8 net_4 0 1.42667e-14
c9 sink4_B1 0 3.82705e-15
c10 net_5 0 1.51473e-14
c11 sink5_A 0 2.01712e-15
c12 net_6 0 6.10675e-15
c13 sink6_A 0 4.15191e-15
c14 net_7 0 8.59647e-15
c15 sink7_B1 0 3.30637e-15
c16 net_8 0 5.88906e-15
c17 sink8_A 0 1.71264e-15
c18 net_9 0 3.93186e-15
c19 sink9_A 0 2.68135e-15
c20 net_10 0 2.89354e-15
c21 sink10_A 0 1.3919e-15
c22 net_11 0 4.65543e-15
c23 sink11_A 0 2.03802e-15
c24 net_12 0 4.87926e-15
c25 sink12_A 0 2.27725e-15
r1 driver_Y net_1 45.3755
r2 net_1 sink1_A 75.4928
r3 driver_Y net_2 43.6076
r4 net_2 sink2_A2 63.2498
r5 net_2 net_3 34.9059
r6 net_3 sink3_A2 35.1631
r7 driver_Y net_4 75.5649
r8 net_4 sink4_B1 80.6441
r9 net_4 net_5 76.8777
r10 net_5 sink5_A 42.5049
r11 net_4 net_6 41.1926
r12 net_6 sink6_A 87.4895
r13 net_5 net_7 56.6436
r14 net_7 sink7_B1 69.6721
r15 net_5 net_8 88.0061
r16 net_8 sink8_A 36.089
r17 net_4 net_9 26.351
r18 net_9 sink9_A 56.5016
r19 driver_Y net_10 31.6426
r20 net_10 sink10_A 29.3304
r21 net_5 net_11 55.1544
r22 net_11 sink11_A 42.9455
r23 net_7 net_12 54.83
r24 net_12 sink12_A 47.9864
