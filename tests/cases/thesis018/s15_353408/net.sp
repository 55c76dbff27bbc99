* Case thesis018/s15_353408: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.569e-15
c2 net_1 0 4.21403e-15
c3 sink1_A 0 9.12522e-16
c4 net_2 0 2.53829e-15
c5 sink2_B1 0 8.34614e-16
c6 net_3 0 3.02572e-15
c7 sink3_B 0 9.19499e-16
c8 net_4 0 1.7806e-15
c9 sink4_A 0 4.78661e-16
c10 net_5 0 5.30016e-15
c11 sink5_B1 0 1.26115e-15
c12 net_6 0 2.23709e-15
c13 sink6_B1 0 1.07055e-15
c14 net_7 0 2.43328e-15
c15 sink7_A 0 8.89905e-16
c16 net_8 0 1.79107e-15
c17 sink8_A2 0 6.17635e-16
c18 net_9 0 1.28141e-15
c19 sink9_B1 0 5.67362e-16
c20 net_10 0 1.32722e-15
c21 sink10_A1 0 6.12621e-16
c22 net_11 0 2.46711e-15
c23 sink11_B1 0 1.25908e-15
c24 net_12 0 1.68232e-15
c25 sink12_A2 0 1.2002e-15
c26 net_13 0 2.89505e-15
c27 sink13_A 0 1.20477e-15
c28 net_14 0 1.69989e-15
c29 sink14_A1 0 7.51659e-16
c30 net_15 0 2.10316e-15
c31 sink15_A 0 1.09008e-15
r1 driver_Y net_1 0.976609
r2 net_1 sink1_A 1.57314
r3 net_1 net_2 1.46109
r4 net_2 sink2_B1 1.43883
r5 net_2 net_3 1.47597
r6 net_3 sink3_B 1.58517
r7 driver_Y net_4 1.44116
r8 net_4 sink4_A 0.825188
r9 net_3 net_5 2.15504
r10 net_5 sink5_B1 2.17417
r11 driver_Y net_6 2.01105
r12 net_6 sink6_B1 1.84558
r13 net_5 net_7 1.82955
r14 net_7 sink7_A 1.53415
r15 net_1 net_8 2.02294
r16 net_8 sink8_A2 1.06477
r17 net_1 net_9 1.23099
r18 net_9 sink9_B1 0.978104
r19 net_5 net_10 1.23194
r20 net_10 sink10_A1 1.05613
r21 net_4 net_11 0.803309
r22 net_11 sink11_B1 2.17059
r23 net_7 net_12 0.83115
r24 net_12 sink12_A2 2.06908
r25 net_11 net_13 1.27927
r26 net_13 sink13_A 2.07696
r27 net_13 net_14 1.6347
r28 net_14 sink14_A1 1.29582
r29 net_5 net_15 1.7465
r30 net_15 sink15_A 1.87924
