* Case met1/s19_876062: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.43386e-15
c2 net_1 0 4.10618e-15
c3 sink1_A 0 1.07129e-15
c4 net_2 0 4.16399e-15
c5 sink2_A 0 9.62605e-16
c6 net_3 0 6.99731e-15
c7 sink3_B1 0 9.03135e-16
c8 net_4 0 4.15849e-15
c9 sink4_A 0 1.1114e-15
c10 net_5 0 4.43884e-15
c11 sink5_A2 0 1.38017e-15
c12 net_6 0 5.38684e-15
c13 sink6_A 0 1.09428e-15
c14 net_7 0 3.52501e-15
c15 sink7_B 0 1.36035e-15
c16 net_8 0 3.13067e-15
c17 sink8_A1 0 1.26564e-15
c18 net_9 0 3.60418e-15
c19 sink9_B1 0 6.42703e-16
c20 net_10 0 1.72515e-15
c21 sink10_B 0 9.57449e-16
c22 net_11 0 2.9185e-15
c23 sink11_B1 0 1.36785e-15
c24 net_12 0 2.17745e-15
c25 sink12_A 0 7.74836e-16
c26 net_13 0 1.99446e-15
c27 sink13_A 0 1.37449e-15
c28 net_14 0 2.37172e-15
c29 sink14_A1 0 1.53982e-15
c30 net_15 0 2.08564e-15
c31 sink15_A 0 9.60545e-16
c32 net_16 0 3.14432e-15
c33 sink16_A 0 1.50364e-15
c34 net_17 0 2.22525e-15
c35 sink17_A 0 9.60296e-16
c36 net_18 0 4.44975e-15
c37 sink18_A2 0 1.42039e-15
c38 net_19 0 3.24165e-15
c39 sink19_B1 0 1.77669e-15
r1 driver_Y net_1 19.594
r2 net_1 sink1_A 22.5743
r3 net_1 net_2 29.6626
r4 net_2 sink2_A 20.2841
r5 driver_Y net_3 15.5156
r6 net_3 sink3_B1 19.031
r7 net_3 net_4 34.6526
r8 net_4 sink4_A 23.4195
r9 net_2 net_5 37.7973
r10 net_5 sink5_A2 29.0831
r11 net_1 net_6 14.695
r12 net_6 sink6_A 23.0587
r13 net_3 net_7 21.9059
r14 net_7 sink7_B 28.6654
r15 net_3 net_8 21.7704
r16 net_8 sink8_A1 26.6696
r17 net_6 net_9 29.729
r18 net_9 sink9_B1 13.5431
r19 driver_Y net_10 16.1771
r20 net_10 sink10_B 20.1755
r21 net_9 net_11 32.6755
r22 net_11 sink11_B1 28.8235
r23 net_4 net_12 29.5561
r24 net_12 sink12_A 16.3274
r25 net_6 net_13 13.0641
r26 net_13 sink13_A 28.9633
r27 net_8 net_14 17.5298
r28 net_14 sink14_A1 32.4473
r29 net_7 net_15 23.7081
r30 net_15 sink15_A 20.2407
r31 net_3 net_16 34.5726
r32 net_16 sink16_A 31.685
r33 net_5 net_17 26.6554
r34 net_17 sink17_A 20.2355
r35 net_6 net_18 32.9652
r36 net_18 sink18_A2 29.9306
r37 net_18 net_19 30.87
r38 net_19 sink19_B1 37.4386
