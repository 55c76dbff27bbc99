* Case met1/s12_2096138_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.26251e-15
c2 net_1 0 1.93531e-14
c3 sink1_A 0 4.5838e-15
c4 net_2 0 2.44065e-14
c5 sink2_A 0 3.72786e-15
c6 net_3 0 1.93097e-14
c7 sink3_B1 0 3.88101e-15
c8 net_4 0 9.75161e-15
c9 sink4_B 0 3.22628e-15
c10 net_5 0 1.38184e-14
c11 sink5_A1 0 3.62703e-15
c12 net_6 0 1.93275e-14
c13 sink6_A 0 6.96719e-15
c14 net_7 0 6.78188e-15
c15 sink7_A 0 3.85618e-15
c16 net_8 0 1.43198e-14
c17 sink8_A 0 8.41111e-15
c18 net_9 0 1.51595e-14
c19 sink9_A 0 7.15683e-15
c20 net_10 0 1.36638e-14
c21 sink10_A 0 6.19743e-15
c22 net_11 0 9.13109e-15
c23 sink11_A 0 3.60673e-15
c24 net_12 0 1.22225e-14
c25 sink12_A 0 5.50091e-15
r1 driver_Y net_1 58.8488
r2 net_1 sink1_A 96.5904
r3 net_1 net_2 53.2182
r4 net_2 sink2_A 78.5538
r5 net_2 net_3 56.5597
r6 net_3 sink3_B1 81.7812
r7 net_1 net_4 137.502
r8 net_4 sink4_B 67.9846
r9 driver_Y net_5 73.1155
r10 net_5 sink5_A1 76.4292
r11 net_3 net_6 144.047
r12 net_6 sink6_A 146.813
r13 net_1 net_7 61.6508
r14 net_7 sink7_A 81.2578
r15 net_3 net_8 124.508
r16 net_8 sink8_A 177.24
r17 net_2 net_9 168.632
r18 net_9 sink9_A 150.81
r19 net_2 net_10 157.332
r20 net_10 sink10_A 130.593
r21 net_6 net_11 116.41
r22 net_11 sink11_A 76.0014
r23 net_5 net_12 141.638
r24 net_12 sink12_A 115.916
