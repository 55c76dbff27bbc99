* Case thesis018/s23_448436: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.17029e-15
c2 net_1 0 1.22321e-15
c3 sink1_A 0 2.65816e-16
c4 net_2 0 1.62254e-15
c5 sink2_B 0 2.66799e-16
c6 net_3 0 9.73757e-16
c7 sink3_A 0 5.99275e-16
c8 net_4 0 1.64424e-15
c9 sink4_A 0 3.9553e-16
c10 net_5 0 1.46648e-15
c11 sink5_A 0 3.14809e-16
c12 net_6 0 8.68027e-16
c13 sink6_A 0 3.1673e-16
c14 net_7 0 1.50153e-15
c15 sink7_A 0 6.15006e-16
c16 net_8 0 1.258e-15
c17 sink8_B1 0 6.49583e-16
c18 net_9 0 1.70989e-15
c19 sink9_B1 0 6.34241e-16
c20 net_10 0 1.48151e-15
c21 sink10_A 0 5.59975e-16
c22 net_11 0 1.21037e-15
c23 sink11_A 0 2.8794e-16
c24 net_12 0 9.35435e-16
c25 sink12_A1 0 5.11523e-16
c26 net_13 0 1.80674e-15
c27 sink13_A 0 3.16317e-16
c28 net_14 0 1.92061e-15
c29 sink14_A 0 4.27301e-16
c30 net_15 0 1.06822e-15
c31 sink15_B 0 4.20075e-16
c32 net_16 0 6.1861e-16
c33 sink16_A 0 3.73204e-16
c34 net_17 0 7.91488e-16
c35 sink17_A 0 2.75173e-16
c36 net_18 0 1.46988e-15
c37 sink18_A 0 6.51218e-16
c38 net_19 0 1.09648e-15
c39 sink19_A 0 6.14498e-16
c40 net_20 0 1.20653e-15
c41 sink20_A1 0 5.73725e-16
c42 net_21 0 1.85496e-15
c43 sink21_B 0 5.58243e-16
c44 net_22 0 1.02442e-15
c45 sink22_A 0 4.00962e-16
c46 net_23 0 9.85265e-16
c47 sink23_A 0 4.87019e-16
r1 driver_Y net_1 1.05713
r2 net_1 sink1_A 0.458254
r3 driver_Y net_2 0.863416
r4 net_2 sink2_B 0.459948
r5 driver_Y net_3 0.645588
r6 net_3 sink3_A 1.03312
r7 net_2 net_4 1.10383
r8 net_4 sink4_A 0.681873
r9 driver_Y net_5 0.886641
r10 net_5 sink5_A 0.542715
r11 net_2 net_6 0.369988
r12 net_6 sink6_A 0.546027
r13 net_5 net_7 1.09878
r14 net_7 sink7_A 1.06024
r15 net_4 net_8 1.04888
r16 net_8 sink8_B1 1.11985
r17 driver_Y net_9 0.996483
r18 net_9 sink9_B1 1.0934
r19 net_9 net_10 0.857885
r20 net_10 sink10_A 0.965369
r21 net_7 net_11 0.429548
r22 net_11 sink11_A 0.496394
r23 net_10 net_12 0.730802
r24 net_12 sink12_A1 0.88184
r25 driver_Y net_13 1.01616
r26 net_13 sink13_A 0.545314
r27 net_1 net_14 0.593373
r28 net_14 sink14_A 0.736645
r29 net_13 net_15 0.694303
r30 net_15 sink15_B 0.724189
r31 net_15 net_16 0.423069
r32 net_16 sink16_A 0.643384
r33 net_14 net_17 0.890101
r34 net_17 sink17_A 0.474384
r35 net_6 net_18 0.58042
r36 net_18 sink18_A 1.12267
r37 net_18 net_19 0.830914
r38 net_19 sink19_A 1.05936
r39 net_14 net_20 1.09092
r40 net_20 sink20_A1 0.989072
r41 net_11 net_21 1.16068
r42 net_21 sink21_B 0.962383
r43 net_21 net_22 1.0748
r44 net_22 sink22_A 0.691238
r45 net_13 net_23 0.858951
r46 net_23 sink23_A 0.839597
