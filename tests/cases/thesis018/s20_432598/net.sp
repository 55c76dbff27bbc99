* Case thesis018/s20_432598: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.97224e-14
c2 net_1 0 3.73195e-14
c3 sink1_B1 0 1.98772e-14
c4 net_2 0 1.17474e-13
c5 sink2_A 0 1.56775e-14
c6 net_3 0 5.05581e-14
c7 sink3_A 0 1.86826e-14
c8 net_4 0 4.06679e-14
c9 sink4_A 0 2.05703e-14
c10 net_5 0 6.88149e-14
c11 sink5_A 0 8.74168e-15
c12 net_6 0 5.74331e-14
c13 sink6_A 0 1.83336e-14
c14 net_7 0 2.58131e-14
c15 sink7_A 0 1.17124e-14
c16 net_8 0 3.804e-14
c17 sink8_A 0 6.17825e-15
c18 net_9 0 4.70006e-14
c19 sink9_A 0 1.67727e-14
c20 net_10 0 2.80115e-14
c21 sink10_A 0 6.27393e-15
c22 net_11 0 3.18997e-14
c23 sink11_A 0 1.19235e-14
c24 net_12 0 5.6221e-14
c25 sink12_B1 0 2.1701e-14
c26 net_13 0 4.13079e-14
c27 sink13_A2 0 1.87037e-14
c28 net_14 0 3.03451e-14
c29 sink14_A 0 8.30311e-15
c30 net_15 0 2.34592e-14
c31 sink15_A 0 1.68186e-14
c32 net_16 0 3.00796e-14
c33 sink16_A2 0 1.20858e-14
c34 net_17 0 1.70988e-14
c35 sink17_A 0 1.02164e-14
c36 net_18 0 3.90002e-14
c37 sink18_A2 0 2.30996e-14
c38 net_19 0 2.86606e-14
c39 sink19_A2 0 2.06545e-14
c40 net_20 0 2.51128e-14
c41 sink20_B 0 1.30116e-14
r1 driver_Y net_1 30.0698
r2 net_1 sink1_B1 34.2672
r3 driver_Y net_2 38.8683
r4 net_2 sink2_A 27.0272
r5 net_2 net_3 34.845
r6 net_3 sink3_A 32.2078
r7 driver_Y net_4 13.7854
r8 net_4 sink4_A 35.4621
r9 net_2 net_5 33.549
r10 net_5 sink5_A 15.0702
r11 net_3 net_6 20.1068
r12 net_6 sink6_A 31.6062
r13 net_6 net_7 24.3089
r14 net_7 sink7_A 20.1916
r15 net_2 net_8 29.2611
r16 net_8 sink8_A 10.651
r17 net_5 net_9 14.112
r18 net_9 sink9_A 28.9153
r19 driver_Y net_10 37.4744
r20 net_10 sink10_A 10.8159
r21 net_6 net_11 22.9899
r22 net_11 sink11_A 20.5555
r23 net_5 net_12 28.4905
r24 net_12 sink12_B1 37.4114
r25 net_2 net_13 38.9683
r26 net_13 sink13_A2 32.2443
r27 net_9 net_14 37.9993
r28 net_14 sink14_A 14.3141
r29 net_11 net_15 11.4481
r30 net_15 sink15_A 28.9944
r31 net_12 net_16 31.0203
r32 net_16 sink16_A2 20.8353
r33 net_8 net_17 11.8649
r34 net_17 sink17_A 17.6126
r35 net_5 net_18 27.4117
r36 net_18 sink18_A2 39.8226
r37 net_8 net_19 13.802
r38 net_19 sink19_A2 35.6073
r39 net_4 net_20 20.8618
r40 net_20 sink20_B 22.4313
