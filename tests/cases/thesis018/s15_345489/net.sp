* Case thesis018/s15_345489: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.43884e-15
c2 net_1 0 4.27664e-15
c3 sink1_A2 0 9.23443e-16
c4 net_2 0 5.65225e-15
c5 sink2_A 0 1.17685e-15
c6 net_3 0 3.14969e-15
c7 sink3_B 0 1.16285e-15
c8 net_4 0 1.71775e-15
c9 sink4_A 0 9.25173e-16
c10 net_5 0 1.50175e-15
c11 sink5_B1 0 7.06939e-16
c12 net_6 0 2.80263e-15
c13 sink6_A 0 7.32493e-16
c14 net_7 0 5.51098e-15
c15 sink7_A 0 1.28311e-15
c16 net_8 0 3.28623e-15
c17 sink8_A 0 9.57947e-16
c18 net_9 0 1.78614e-15
c19 sink9_A 0 5.93192e-16
c20 net_10 0 3.0417e-15
c21 sink10_A1 0 8.89443e-16
c22 net_11 0 1.67892e-15
c23 sink11_B 0 1.04704e-15
c24 net_12 0 2.04631e-15
c25 sink12_A 0 1.00201e-15
c26 net_13 0 1.95169e-15
c27 sink13_A 0 9.15899e-16
c28 net_14 0 2.08095e-15
c29 sink14_A 0 6.47996e-16
c30 net_15 0 1.7618e-15
c31 sink15_B 0 1.00069e-15
r1 driver_Y net_1 1.31211
r2 net_1 sink1_A2 1.59197
r3 net_1 net_2 2.40979
r4 net_2 sink2_A 2.02882
r5 net_1 net_3 2.05885
r6 net_3 sink3_B 2.0047
r7 net_3 net_4 1.36636
r8 net_4 sink4_A 1.59495
r9 net_2 net_5 1.37021
r10 net_5 sink5_B1 1.21873
r11 net_2 net_6 2.02531
r12 net_6 sink6_A 1.26278
r13 driver_Y net_7 2.83062
r14 net_7 sink7_A 2.21201
r15 net_6 net_8 1.54349
r16 net_8 sink8_A 1.65145
r17 net_7 net_9 2.05657
r18 net_9 sink9_A 1.02263
r19 net_2 net_10 1.91006
r20 net_10 sink10_A1 1.53335
r21 net_7 net_11 1.08933
r22 net_11 sink11_B 1.80504
r23 net_10 net_12 1.80033
r24 net_12 sink12_A 1.72741
r25 driver_Y net_13 1.78565
r26 net_13 sink13_A 1.57896
r27 net_8 net_14 2.47034
r28 net_14 sink14_A 1.11711
r29 net_7 net_15 1.31212
r30 net_15 sink15_B 1.72514
