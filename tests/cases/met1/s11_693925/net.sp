* Case met1/s11_693925: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.66578e-15
c2 net_1 0 6.56472e-15
c3 sink1_A 0 2.66926e-15
c4 net_2 0 1.1231e-14
c5 sink2_A 0 2.58749e-15
c6 net_3 0 4.34311e-15
c7 sink3_A2 0 1.56462e-15
c8 net_4 0 7.55027e-15
c9 sink4_A 0 2.91152e-15
c10 net_5 0 1.07508e-14
c11 sink5_A 0 3.21869e-15
c12 net_6 0 3.91863e-15
c13 sink6_A 0 1.24359e-15
c14 net_7 0 4.89543e-15
c15 sink7_A 0 2.47191e-15
c16 net_8 0 3.42133e-15
c17 sink8_A1 0 1.39605e-15
c18 net_9 0 3.17185e-15
c19 sink9_A1 0 1.99799e-15
c20 net_10 0 3.20167e-15
c21 sink10_A1 0 2.2572e-15
c22 net_11 0 3.04555e-15
c23 sink11_A 0 1.86382e-15
r1 driver_Y net_1 57.35
r2 net_1 sink1_A 56.2471
r3 driver_Y net_2 37.1382
r4 net_2 sink2_A 54.5239
r5 net_2 net_3 38.6468
r6 net_3 sink3_A2 32.9698
r7 net_2 net_4 55.0714
r8 net_4 sink4_A 61.3518
r9 net_2 net_5 51.2799
r10 net_5 sink5_A 67.8246
r11 net_5 net_6 56.3688
r12 net_6 sink6_A 26.2051
r13 net_5 net_7 51.0687
r14 net_7 sink7_A 52.0883
r15 net_4 net_8 42.677
r16 net_8 sink8_A1 29.4178
r17 net_1 net_9 24.7356
r18 net_9 sink9_A1 42.102
r19 net_3 net_10 19.9019
r20 net_10 sink10_A1 47.564
r21 driver_Y net_11 24.9017
r22 net_11 sink11_A 39.2745
