* Case thesis018/s20_2207033_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.5885e-14
c2 net_1 0 1.24511e-14
c3 sink1_A 0 3.56748e-15
c4 net_2 0 2.98289e-14
c5 sink2_A2 0 3.2557e-15
c6 net_3 0 2.35699e-14
c7 sink3_B1 0 7.87878e-15
c8 net_4 0 2.05985e-14
c9 sink4_A2 0 4.81659e-15
c10 net_5 0 1.1601e-14
c11 sink5_A 0 7.49057e-15
c12 net_6 0 1.63912e-14
c13 sink6_A 0 5.45449e-15
c14 net_7 0 1.50492e-14
c15 sink7_A2 0 8.26945e-15
c16 net_8 0 1.81259e-14
c17 sink8_B 0 2.6138e-15
c18 net_9 0 1.74335e-14
c19 sink9_A 0 5.46153e-15
c20 net_10 0 1.95773e-14
c21 sink10_A1 0 6.86663e-15
c22 net_11 0 8.84399e-15
c23 sink11_A 0 3.84171e-15
c24 net_12 0 1.50106e-14
c25 sink12_B1 0 7.99261e-15
c26 net_13 0 1.27051e-14
c27 sink13_A2 0 5.62106e-15
c28 net_14 0 2.23638e-14
c29 sink14_B 0 6.62905e-15
c30 net_15 0 7.82127e-15
c31 sink15_A2 0 4.97519e-15
c32 net_16 0 1.08444e-14
c33 sink16_A2 0 3.98461e-15
c34 net_17 0 1.29649e-14
c35 sink17_A 0 4.06516e-15
c36 net_18 0 1.60718e-14
c37 sink18_B1 0 2.32896e-15
c38 net_19 0 1.10512e-14
c39 sink19_A 0 8.03609e-15
c40 net_20 0 8.77666e-15
c41 sink20_A 0 5.8086e-15
r1 driver_Y net_1 8.0532
r2 net_1 sink1_A 6.15016
r3 driver_Y net_2 15.5175
r4 net_2 sink2_A2 5.61267
r5 driver_Y net_3 11.708
r6 net_3 sink3_B1 13.5826
r7 driver_Y net_4 14.3726
r8 net_4 sink4_A2 8.30356
r9 net_2 net_5 7.08624
r10 net_5 sink5_A 12.9134
r11 net_4 net_6 4.21094
r12 net_6 sink6_A 9.40326
r13 net_2 net_7 11.688
r14 net_7 sink7_A2 14.2561
r15 net_6 net_8 14.6434
r16 net_8 sink8_B 4.50606
r17 net_1 net_9 7.26167
r18 net_9 sink9_A 9.4154
r19 net_2 net_10 6.61253
r20 net_10 sink10_A1 11.8377
r21 net_4 net_11 8.62368
r22 net_11 sink11_A 6.62292
r23 net_8 net_12 12.0987
r24 net_12 sink12_B1 13.7789
r25 driver_Y net_13 12.2126
r26 net_13 sink13_A2 9.69043
r27 net_10 net_14 15.3
r28 net_14 sink14_B 11.4281
r29 net_2 net_15 4.9065
r30 net_15 sink15_A2 8.57697
r31 net_14 net_16 11.8259
r32 net_16 sink16_A2 6.86927
r33 net_3 net_17 15.3426
r34 net_17 sink17_A 7.00814
r35 net_9 net_18 13.3773
r36 net_18 sink18_B1 4.015
r37 net_18 net_19 5.19792
r38 net_19 sink19_A 13.8538
r39 net_18 net_20 5.11679
r40 net_20 sink20_A 10.0137
