* Case met1/s15_788953: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.97548e-16
c2 net_1 0 3.21587e-15
c3 sink1_A 0 5.98265e-16
c4 net_2 0 1.51357e-15
c5 sink2_A 0 5.55025e-16
c6 net_3 0 2.08816e-15
c7 sink3_A 0 3.3459e-16
c8 net_4 0 2.83843e-15
c9 sink4_A 0 1.08205e-15
c10 net_5 0 2.33138e-15
c11 sink5_A 0 5.73761e-16
c12 net_6 0 1.60692e-15
c13 sink6_B1 0 8.86091e-16
c14 net_7 0 1.53133e-15
c15 sink7_A 0 5.71518e-16
c16 net_8 0 9.45712e-16
c17 sink8_B1 0 3.71693e-16
c18 net_9 0 2.5646e-15
c19 sink9_A1 0 1.01419e-15
c20 net_10 0 1.72395e-15
c21 sink10_A 0 7.53885e-16
c22 net_11 0 1.02735e-15
c23 sink11_A 0 5.80965e-16
c24 net_12 0 1.36415e-15
c25 sink12_B 0 7.88195e-16
c26 net_13 0 1.28453e-15
c27 sink13_A1 0 6.22123e-16
c28 net_14 0 1.8752e-15
c29 sink14_A1 0 9.68971e-16
c30 net_15 0 1.45839e-15
c31 sink15_B 0 1.08211e-15
r1 driver_Y net_1 6.56935
r2 net_1 sink1_A 12.6067
r3 net_1 net_2 7.96961
r4 net_2 sink2_A 11.6955
r5 net_1 net_3 21.5234
r6 net_3 sink3_A 7.05053
r7 net_3 net_4 7.5388
r8 net_4 sink4_A 22.8012
r9 net_3 net_5 7.88922
r10 net_5 sink5_A 12.0904
r11 net_5 net_6 15.1893
r12 net_6 sink6_B1 18.6718
r13 driver_Y net_7 8.12947
r14 net_7 sink7_A 12.0431
r15 net_7 net_8 12.0958
r16 net_8 sink8_B1 7.83235
r17 net_2 net_9 12.229
r18 net_9 sink9_A1 21.3712
r19 net_9 net_10 20.4413
r20 net_10 sink10_A 15.886
r21 net_4 net_11 9.40624
r22 net_11 sink11_A 12.2422
r23 net_4 net_12 12.1365
r24 net_12 sink12_B 16.6089
r25 net_5 net_13 13.9583
r26 net_13 sink13_A1 13.1094
r27 net_1 net_14 19.0962
r28 net_14 sink14_A1 20.4183
r29 net_4 net_15 7.92908
r30 net_15 sink15_B 22.8023
