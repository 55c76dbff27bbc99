* Case thesis018/s15_377165: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.18784e-15
c2 net_1 0 9.54359e-15
c3 sink1_A 0 1.63594e-15
c4 net_2 0 2.79823e-15
c5 sink2_A2 0 1.83352e-15
c6 net_3 0 7.11469e-15
c7 sink3_A1 0 2.62919e-15
c8 net_4 0 3.42389e-15
c9 sink4_A 0 1.86897e-15
c10 net_5 0 4.41208e-15
c11 sink5_A1 0 1.61919e-15
c12 net_6 0 3.63996e-15
c13 sink6_B 0 1.85369e-15
c14 net_7 0 5.58918e-15
c15 sink7_A 0 1.83994e-15
c16 net_8 0 2.94993e-15
c17 sink8_A2 0 9.29503e-16
c18 net_9 0 2.83345e-15
c19 sink9_A 0 2.11326e-15
c20 net_10 0 2.2921e-15
c21 sink10_B 0 1.19008e-15
c22 net_11 0 3.15291e-15
c23 sink11_A1 0 2.08752e-15
c24 net_12 0 3.14875e-15
c25 sink12_A 0 1.77843e-15
c26 net_13 0 3.85935e-15
c27 sink13_A 0 2.19995e-15
c28 net_14 0 4.377e-15
c29 sink14_A2 0 1.46775e-15
c30 net_15 0 2.0627e-15
c31 sink15_A 0 8.32623e-16
r1 driver_Y net_1 2.34598
r2 net_1 sink1_A 2.82028
r3 driver_Y net_2 1.66311
r4 net_2 sink2_A2 3.1609
r5 net_1 net_3 3.34863
r6 net_3 sink3_A1 4.53259
r7 net_1 net_4 2.6806
r8 net_4 sink4_A 3.22201
r9 driver_Y net_5 1.95409
r10 net_5 sink5_A1 2.7914
r11 net_3 net_6 1.24277
r12 net_6 sink6_B 3.19567
r13 driver_Y net_7 2.9804
r14 net_7 sink7_A 3.17196
r15 net_7 net_8 3.48311
r16 net_8 sink8_A2 1.60242
r17 net_3 net_9 1.24157
r18 net_9 sink9_A 3.64316
r19 net_3 net_10 1.89981
r20 net_10 sink10_B 2.05164
r21 net_6 net_11 1.83667
r22 net_11 sink11_A1 3.59878
r23 net_1 net_12 2.36237
r24 net_12 sink12_A 3.06592
r25 net_5 net_13 2.86072
r26 net_13 sink13_A 3.79261
r27 net_1 net_14 2.89482
r28 net_14 sink14_A2 2.53032
r29 net_14 net_15 2.12059
r30 net_15 sink15_A 1.4354
