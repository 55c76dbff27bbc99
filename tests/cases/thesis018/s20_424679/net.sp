* Case thesis018/s20_424679: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.52156e-14
c2 net_1 0 5.25013e-14
c3 sink1_A 0 1.18132e-14
c4 net_2 0 4.16983e-14
c5 sink2_A1 0 1.0617e-14
c6 net_3 0 3.4156e-14
c7 sink3_A 0 5.38255e-15
c8 net_4 0 2.19685e-14
c9 sink4_A 0 4.83705e-15
c10 net_5 0 2.33157e-14
c11 sink5_A 0 1.19723e-14
c12 net_6 0 4.70156e-14
c13 sink6_A2 0 7.92363e-15
c14 net_7 0 2.42354e-14
c15 sink7_B 0 6.63555e-15
c16 net_8 0 2.72697e-14
c17 sink8_B1 0 9.99461e-15
c18 net_9 0 1.49211e-14
c19 sink9_A 0 9.28601e-15
c20 net_10 0 3.45189e-14
c21 sink10_A 0 7.46075e-15
c22 net_11 0 2.08137e-14
c23 sink11_A 0 1.09969e-14
c24 net_12 0 1.68751e-14
c25 sink12_A 0 4.75e-15
c26 net_13 0 1.69582e-14
c27 sink13_A 0 4.47185e-15
c28 net_14 0 1.78474e-14
c29 sink14_A 0 7.82066e-15
c30 net_15 0 1.84937e-14
c31 sink15_A 0 1.02713e-14
c32 net_16 0 1.60189e-14
c33 sink16_A 0 1.1139e-14
c34 net_17 0 1.44421e-14
c35 sink17_A 0 4.09396e-15
c36 net_18 0 2.00702e-14
c37 sink18_B 0 9.11647e-15
c38 net_19 0 2.01184e-14
c39 sink19_A 0 1.29956e-14
c40 net_20 0 1.0857e-14
c41 sink20_A 0 6.24443e-15
r1 driver_Y net_1 9.90922
r2 net_1 sink1_A 20.3654
r3 net_1 net_2 10.6479
r4 net_2 sink2_A1 18.3032
r5 driver_Y net_3 21.2819
r6 net_3 sink3_A 9.27924
r7 net_2 net_4 11.6942
r8 net_4 sink4_A 8.33883
r9 net_1 net_5 19.5554
r10 net_5 sink5_A 20.6397
r11 net_1 net_6 17.1741
r12 net_6 sink6_A2 13.6599
r13 net_3 net_7 9.43825
r14 net_7 sink7_B 11.4394
r15 net_1 net_8 12.8576
r16 net_8 sink8_B1 17.2302
r17 net_2 net_9 9.7146
r18 net_9 sink9_A 16.0086
r19 net_6 net_10 24.52
r20 net_10 sink10_A 12.862
r21 net_8 net_11 16.9238
r22 net_11 sink11_A 18.958
r23 net_7 net_12 20.9031
r24 net_12 sink12_A 8.18877
r25 net_2 net_13 21.5259
r26 net_13 sink13_A 7.70924
r27 net_6 net_14 17.2856
r28 net_14 sink14_A 13.4824
r29 net_10 net_15 14.175
r30 net_15 sink15_A 17.7072
r31 net_6 net_16 8.4128
r32 net_16 sink16_A 19.203
r33 net_4 net_17 17.8396
r34 net_17 sink17_A 7.05779
r35 net_3 net_18 18.8837
r36 net_18 sink18_B 15.7163
r37 driver_Y net_19 12.2792
r38 net_19 sink19_A 22.4038
r39 net_10 net_20 7.9518
r40 net_20 sink20_A 10.7651
