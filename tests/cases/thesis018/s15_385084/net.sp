* Case thesis018/s15_385084: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.99516e-16
c2 net_1 0 5.70361e-16
c3 sink1_A 0 1.04212e-16
c4 net_2 0 2.1189e-16
c5 sink2_A 0 9.54368e-17
c6 net_3 0 3.36282e-16
c7 sink3_A2 0 7.01536e-17
c8 net_4 0 1.89125e-16
c9 sink4_A 0 8.62561e-17
c10 net_5 0 2.82925e-16
c11 sink5_A1 0 8.03745e-17
c12 net_6 0 4.31979e-16
c13 sink6_A 0 7.49109e-17
c14 net_7 0 1.82387e-16
c15 sink7_B1 0 9.46425e-17
c16 net_8 0 1.47464e-16
c17 sink8_A 0 6.87882e-17
c18 net_9 0 2.20414e-16
c19 sink9_A 0 1.098e-16
c20 net_10 0 1.50562e-16
c21 sink10_A 0 7.77054e-17
c22 net_11 0 2.24851e-16
c23 sink11_B1 0 7.93815e-17
c24 net_12 0 2.44814e-16
c25 sink12_A 0 6.99901e-17
c26 net_13 0 1.75416e-16
c27 sink13_A 0 8.4183e-17
c28 net_14 0 1.8959e-16
c29 sink14_A 0 1.01459e-16
c30 net_15 0 1.96169e-16
c31 sink15_A 0 9.06498e-17
r1 driver_Y net_1 0.145384
r2 net_1 sink1_A 0.179657
r3 driver_Y net_2 0.200759
r4 net_2 sink2_A 0.164528
r5 driver_Y net_3 0.170207
r6 net_3 sink3_A2 0.120941
r7 net_1 net_4 0.177341
r8 net_4 sink4_A 0.148701
r9 net_1 net_5 0.19792
r10 net_5 sink5_A1 0.138562
r11 net_1 net_6 0.14734
r12 net_6 sink6_A 0.129143
r13 net_5 net_7 0.151267
r14 net_7 sink7_B1 0.163159
r15 net_1 net_8 0.135633
r16 net_8 sink8_A 0.118587
r17 net_6 net_9 0.190692
r18 net_9 sink9_A 0.18929
r19 net_6 net_10 0.125602
r20 net_10 sink10_A 0.13396
r21 net_3 net_11 0.131304
r22 net_11 sink11_B1 0.13685
r23 net_11 net_12 0.119477
r24 net_12 sink12_A 0.120659
r25 net_3 net_13 0.15728
r26 net_13 sink13_A 0.145127
r27 net_6 net_14 0.151933
r28 net_14 sink14_A 0.17491
r29 net_12 net_15 0.18191
r30 net_15 sink15_A 0.156276
