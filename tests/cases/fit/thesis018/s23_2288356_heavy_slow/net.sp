* Case thesis018/s23_2288356_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.00314e-14
c2 net_1 0 2.51421e-14
c3 sink1_A 0 9.23419e-15
c4 net_2 0 3.42572e-14
c5 sink2_B1 0 6.38454e-15
c6 net_3 0 5.41045e-14
c7 sink3_A2 0 9.7792e-15
c8 net_4 0 3.56775e-14
c9 sink4_A 0 1.00909e-14
c10 net_5 0 1.66592e-14
c11 sink5_B 0 4.51811e-15
c12 net_6 0 4.61203e-14
c13 sink6_A2 0 1.00096e-14
c14 net_7 0 2.92033e-14
c15 sink7_A 0 1.23337e-14
c16 net_8 0 3.61603e-14
c17 sink8_A 0 1.18872e-14
c18 net_9 0 1.4678e-14
c19 sink9_A 0 7.86702e-15
c20 net_10 0 1.13124e-14
c21 sink10_A 0 4.65815e-15
c22 net_11 0 7.63055e-15
c23 sink11_B 0 4.42074e-15
c24 net_12 0 1.62156e-14
c25 sink12_A 0 1.22962e-14
c26 net_13 0 1.94801e-14
c27 sink13_A 0 8.93487e-15
c28 net_14 0 3.93579e-14
c29 sink14_A 0 6.74902e-15
c30 net_15 0 1.65301e-14
c31 sink15_B 0 1.22532e-14
c32 net_16 0 1.48532e-14
c33 sink16_A1 0 4.94887e-15
c34 net_17 0 1.82666e-14
c35 sink17_A 0 8.77913e-15
c36 net_18 0 2.26486e-14
c37 sink18_A 0 1.07215e-14
c38 net_19 0 2.6445e-14
c39 sink19_A2 0 7.37305e-15
c40 net_20 0 2.1863e-14
c41 sink20_A 0 1.14614e-14
c42 net_21 0 1.54452e-14
c43 sink21_A 0 8.28932e-15
c44 net_22 0 1.83033e-14
c45 sink22_A 0 6.84088e-15
c46 net_23 0 2.29863e-14
c47 sink23_B1 0 1.19896e-14
r1 driver_Y net_1 13.2074
r2 net_1 sink1_A 15.9193
r3 driver_Y net_2 20.1548
r4 net_2 sink2_B1 11.0066
r5 net_1 net_3 14.2171
r6 net_3 sink3_A2 16.8589
r7 net_2 net_4 8.1356
r8 net_4 sink4_A 17.3962
r9 net_3 net_5 20.9306
r10 net_5 sink5_B 7.78899
r11 driver_Y net_6 18.4104
r12 net_6 sink6_A2 17.256
r13 net_3 net_7 10.7022
r14 net_7 sink7_A 21.2627
r15 net_7 net_8 18.3802
r16 net_8 sink8_A 20.493
r17 net_6 net_9 11.7417
r18 net_9 sink9_A 13.5623
r19 net_3 net_10 11.4716
r20 net_10 sink10_A 8.03042
r21 net_8 net_11 5.53355
r22 net_11 sink11_B 7.62113
r23 net_3 net_12 6.75674
r24 net_12 sink12_A 21.1981
r25 net_6 net_13 18.1795
r26 net_13 sink13_A 15.4033
r27 net_4 net_14 15.4125
r28 net_14 sink14_A 11.635
r29 net_14 net_15 7.37314
r30 net_15 sink15_B 21.1239
r31 net_14 net_16 17.0745
r32 net_16 sink16_A1 8.5316
r33 net_14 net_17 16.3559
r34 net_17 sink17_A 15.1348
r35 net_4 net_18 20.5617
r36 net_18 sink18_A 18.4833
r37 net_6 net_19 13.9214
r38 net_19 sink19_A2 12.7108
r39 net_8 net_20 17.9319
r40 net_20 sink20_A 19.7588
r41 net_3 net_21 12.3363
r42 net_21 sink21_A 14.2904
r43 net_2 net_22 19.7607
r44 net_22 sink22_A 11.7933
r45 net_19 net_23 18.9577
r46 net_23 sink23_B1 20.6695
