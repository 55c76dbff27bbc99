* Case thesis018/s12_297975: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.395e-14
c2 net_1 0 9.30275e-14
c3 sink1_B1 0 1.19873e-14
c4 net_2 0 8.58092e-14
c5 sink2_A 0 2.57691e-14
c6 net_3 0 2.66475e-14
c7 sink3_A 0 1.14128e-14
c8 net_4 0 4.50068e-14
c9 sink4_A 0 1.84689e-14
c10 net_5 0 4.26589e-14
c11 sink5_A 0 1.4912e-14
c12 net_6 0 8.35446e-14
c13 sink6_A 0 2.23814e-14
c14 net_7 0 2.99109e-14
c15 sink7_A1 0 1.50508e-14
c16 net_8 0 3.19852e-14
c17 sink8_A 0 1.07462e-14
c18 net_9 0 2.97084e-14
c19 sink9_A 0 1.81199e-14
c20 net_10 0 3.24604e-14
c21 sink10_A 0 1.87293e-14
c22 net_11 0 4.19832e-14
c23 sink11_A 0 2.03582e-14
c24 net_12 0 2.13783e-14
c25 sink12_B1 0 9.11164e-15
r1 driver_Y net_1 25.4954
r2 net_1 sink1_B1 20.6655
r3 net_1 net_2 40.6077
r4 net_2 sink2_A 44.4246
r5 driver_Y net_3 26.2638
r6 net_3 sink3_A 19.6751
r7 net_1 net_4 45.7499
r8 net_4 sink4_A 31.8394
r9 net_1 net_5 27.8562
r10 net_5 sink5_A 25.7076
r11 driver_Y net_6 24.0084
r12 net_6 sink6_A 38.5845
r13 net_2 net_7 25.618
r14 net_7 sink7_A1 25.9468
r15 net_6 net_8 36.6149
r16 net_8 sink8_A 18.526
r17 net_5 net_9 19.978
r18 net_9 sink9_A 31.2378
r19 net_6 net_10 23.6717
r20 net_10 sink10_A 32.2884
r21 net_2 net_11 37.2804
r22 net_11 sink11_A 35.0964
r23 net_6 net_12 21.1471
r24 net_12 sink12_B1 15.708
