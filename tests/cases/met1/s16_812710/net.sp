* Case met1/s16_812710: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.05944e-14
c2 net_1 0 1.26189e-14
c3 sink1_A 0 1.72833e-15
c4 net_2 0 7.35761e-15
c5 sink2_A 0 1.78872e-15
c6 net_3 0 9.86659e-15
c7 sink3_A 0 1.91413e-15
c8 net_4 0 4.47612e-15
c9 sink4_A 0 2.82426e-15
c10 net_5 0 5.7245e-15
c11 sink5_A 0 2.15718e-15
c12 net_6 0 5.96951e-15
c13 sink6_B 0 1.64258e-15
c14 net_7 0 6.61323e-15
c15 sink7_A 0 3.04806e-15
c16 net_8 0 4.95512e-15
c17 sink8_B1 0 1.76859e-15
c18 net_9 0 6.73366e-15
c19 sink9_A 0 2.14332e-15
c20 net_10 0 2.43479e-15
c21 sink10_B1 0 1.00709e-15
c22 net_11 0 5.66995e-15
c23 sink11_A2 0 1.42605e-15
c24 net_12 0 5.89516e-15
c25 sink12_A2 0 1.41158e-15
c26 net_13 0 5.1065e-15
c27 sink13_A 0 2.77879e-15
c28 net_14 0 3.86964e-15
c29 sink14_A2 0 1.4766e-15
c30 net_15 0 5.79608e-15
c31 sink15_B 0 2.75436e-15
c32 net_16 0 3.70108e-15
c33 sink16_A2 0 2.126e-15
r1 driver_Y net_1 52.9022
r2 net_1 sink1_A 36.4197
r3 driver_Y net_2 68.2986
r4 net_2 sink2_A 37.692
r5 driver_Y net_3 67.2379
r6 net_3 sink3_A 40.3348
r7 driver_Y net_4 34.8082
r8 net_4 sink4_A 59.5132
r9 net_1 net_5 51.3975
r10 net_5 sink5_A 45.4563
r11 net_1 net_6 61.0929
r12 net_6 sink6_B 34.6126
r13 net_5 net_7 23.7735
r14 net_7 sink7_A 64.2291
r15 net_3 net_8 67.147
r16 net_8 sink8_B1 37.268
r17 net_7 net_9 51.3522
r18 net_9 sink9_A 45.1643
r19 net_6 net_10 30.0848
r20 net_10 sink10_B1 21.2214
r21 net_9 net_11 45.3759
r22 net_11 sink11_A2 30.0499
r23 net_11 net_12 44.0521
r24 net_12 sink12_A2 29.745
r25 net_2 net_13 49.0499
r26 net_13 sink13_A 58.555
r27 net_12 net_14 50.4265
r28 net_14 sink14_A2 31.115
r29 net_1 net_15 64.0956
r30 net_15 sink15_B 58.0401
r31 net_3 net_16 33.1903
r32 net_16 sink16_A2 44.7994
