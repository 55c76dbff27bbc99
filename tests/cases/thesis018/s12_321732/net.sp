* Case thesis018/s12_321732: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.04645e-16
c2 net_1 0 3.39011e-16
c3 sink1_B1 0 6.82337e-17
c4 net_2 0 1.9404e-16
c5 sink2_A 0 6.93707e-17
c6 net_3 0 1.47865e-16
c7 sink3_A 0 7.78492e-17
c8 net_4 0 2.60848e-16
c9 sink4_A 0 6.82747e-17
c10 net_5 0 1.27479e-16
c11 sink5_A 0 6.83809e-17
c12 net_6 0 1.28706e-16
c13 sink6_A1 0 6.07657e-17
c14 net_7 0 2.22087e-16
c15 sink7_A 0 7.82275e-17
c16 net_8 0 2.80651e-16
c17 sink8_A 0 7.36865e-17
c18 net_9 0 1.32721e-16
c19 sink9_B 0 6.63652e-17
c20 net_10 0 1.31435e-16
c21 sink10_B1 0 7.16315e-17
c22 net_11 0 1.39653e-16
c23 sink11_A2 0 6.97226e-17
c24 net_12 0 1.50616e-16
c25 sink12_A 0 7.16874e-17
r1 driver_Y net_1 0.111538
r2 net_1 sink1_B1 0.117631
r3 net_1 net_2 0.113042
r4 net_2 sink2_A 0.119592
r5 driver_Y net_3 0.120703
r6 net_3 sink3_A 0.134208
r7 net_1 net_4 0.102923
r8 net_4 sink4_A 0.117702
r9 net_2 net_5 0.101882
r10 net_5 sink5_A 0.117885
r11 net_4 net_6 0.117126
r12 net_6 sink6_A1 0.104757
r13 net_4 net_7 0.111938
r14 net_7 sink7_A 0.13486
r15 net_1 net_8 0.139304
r16 net_8 sink8_A 0.127032
r17 net_8 net_9 0.114394
r18 net_9 sink9_B 0.11441
r19 net_8 net_10 0.103098
r20 net_10 sink10_B1 0.123489
r21 driver_Y net_11 0.120557
r22 net_11 sink11_A2 0.120198
r23 net_7 net_12 0.136068
r24 net_12 sink12_A 0.123585
