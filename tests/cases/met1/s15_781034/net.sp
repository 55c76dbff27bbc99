* Case met1/s15_781034: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.29345e-16
c2 net_1 0 4.39059e-16
c3 sink1_A 0 9.98536e-17
c4 net_2 0 7.04448e-16
c5 sink2_A 0 1.29267e-16
c6 net_3 0 6.13341e-16
c7 sink3_A 0 2.1278e-16
c8 net_4 0 3.0386e-16
c9 sink4_A 0 1.12013e-16
c10 net_5 0 6.48394e-16
c11 sink5_B 0 1.5825e-16
c12 net_6 0 5.99683e-16
c13 sink6_A 0 1.07357e-16
c14 net_7 0 5.0517e-16
c15 sink7_A 0 1.34688e-16
c16 net_8 0 4.50433e-16
c17 sink8_B 0 1.07343e-16
c18 net_9 0 5.4165e-16
c19 sink9_B1 0 1.89456e-16
c20 net_10 0 3.7938e-16
c21 sink10_A 0 1.67456e-16
c22 net_11 0 3.03778e-16
c23 sink11_A2 0 1.93988e-16
c24 net_12 0 2.69772e-16
c25 sink12_A 0 9.84353e-17
c26 net_13 0 3.43217e-16
c27 sink13_B1 0 1.95918e-16
c28 net_14 0 3.59277e-16
c29 sink14_A 0 1.60061e-16
c30 net_15 0 3.31316e-16
c31 sink15_A2 0 1.6543e-16
r1 driver_Y net_1 4.64172
r2 net_1 sink1_A 2.10413
r3 net_1 net_2 2.50605
r4 net_2 sink2_A 2.72394
r5 net_2 net_3 4.39807
r6 net_3 sink3_A 4.48373
r7 net_3 net_4 4.04261
r8 net_4 sink4_A 2.36036
r9 net_2 net_5 2.82673
r10 net_5 sink5_B 3.33467
r11 driver_Y net_6 2.29827
r12 net_6 sink6_A 2.26223
r13 net_2 net_7 2.38943
r14 net_7 sink7_A 2.83816
r15 net_5 net_8 4.00605
r16 net_8 sink8_B 2.26194
r17 net_8 net_9 3.22358
r18 net_9 sink9_B1 3.99224
r19 net_6 net_10 4.46567
r20 net_10 sink10_A 3.52866
r21 net_7 net_11 2.31351
r22 net_11 sink11_A2 4.08774
r23 net_6 net_12 3.61042
r24 net_12 sink12_A 2.07424
r25 net_7 net_13 3.1039
r26 net_13 sink13_B1 4.12841
r27 net_9 net_14 4.19789
r28 net_14 sink14_A 3.37283
r29 net_5 net_15 3.49558
r30 net_15 sink15_A2 3.48596
