* Case met1/s17_828548: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.24899e-15
c2 net_1 0 6.15628e-15
c3 sink1_A 0 1.94536e-15
c4 net_2 0 4.09432e-15
c5 sink2_A 0 8.52343e-16
c6 net_3 0 9.33225e-15
c7 sink3_B 0 1.63838e-15
c8 net_4 0 3.7023e-15
c9 sink4_A 0 2.17968e-15
c10 net_5 0 4.11673e-15
c11 sink5_A 0 1.34369e-15
c12 net_6 0 7.04831e-15
c13 sink6_A1 0 2.28767e-15
c14 net_7 0 6.02076e-15
c15 sink7_A 0 2.09128e-15
c16 net_8 0 5.52477e-15
c17 sink8_A1 0 1.72249e-15
c18 net_9 0 2.37764e-15
c19 sink9_B1 0 1.11715e-15
c20 net_10 0 3.77294e-15
c21 sink10_A2 0 1.34159e-15
c22 net_11 0 3.40769e-15
c23 sink11_A 0 1.60282e-15
c24 net_12 0 4.9823e-15
c25 sink12_A1 0 1.56893e-15
c26 net_13 0 2.95604e-15
c27 sink13_B 0 9.1349e-16
c28 net_14 0 2.88414e-15
c29 sink14_A 0 1.4875e-15
c30 net_15 0 3.50916e-15
c31 sink15_A 0 1.81357e-15
c32 net_16 0 3.04206e-15
c33 sink16_A 0 1.99266e-15
c34 net_17 0 3.53433e-15
c35 sink17_A 0 1.11828e-15
r1 driver_Y net_1 16.6705
r2 net_1 sink1_A 40.9929
r3 driver_Y net_2 38.8853
r4 net_2 sink2_A 17.9607
r5 driver_Y net_3 49.5625
r6 net_3 sink3_B 34.5241
r7 net_3 net_4 32.0849
r8 net_4 sink4_A 45.9304
r9 net_3 net_5 43.3974
r10 net_5 sink5_A 28.3143
r11 net_1 net_6 27.2923
r12 net_6 sink6_A1 48.2062
r13 net_1 net_7 44.7702
r14 net_7 sink7_A 44.0677
r15 net_3 net_8 37.0813
r16 net_8 sink8_A1 36.2965
r17 driver_Y net_9 26.5613
r18 net_9 sink9_B1 23.5407
r19 net_5 net_10 15.0364
r20 net_10 sink10_A2 28.2701
r21 net_7 net_11 38.0323
r22 net_11 sink11_A 33.7749
r23 net_10 net_12 36.1973
r24 net_12 sink12_A1 33.0608
r25 net_8 net_13 43.0409
r26 net_13 sink13_B 19.2492
r27 net_2 net_14 29.43
r28 net_14 sink14_A 31.3449
r29 net_12 net_15 35.7295
r30 net_15 sink15_A 38.2158
r31 net_6 net_16 22.1132
r32 net_16 sink16_A 41.9896
r33 net_6 net_17 50.9113
r34 net_17 sink17_A 23.5645
