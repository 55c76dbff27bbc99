* Case met1/s22_947333: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.26196e-15
c2 net_1 0 2.36984e-15
c3 sink1_A 0 8.95743e-16
c4 net_2 0 3.37217e-15
c5 sink2_A2 0 3.13035e-16
c6 net_3 0 1.79388e-15
c7 sink3_A 0 4.86224e-16
c8 net_4 0 3.54255e-15
c9 sink4_B1 0 7.87023e-16
c10 net_5 0 4.29387e-15
c11 sink5_A 0 5.54769e-16
c12 net_6 0 1.50174e-15
c13 sink6_B1 0 6.65346e-16
c14 net_7 0 1.6649e-15
c15 sink7_B1 0 3.95229e-16
c16 net_8 0 1.67121e-15
c17 sink8_B1 0 5.61775e-16
c18 net_9 0 1.24573e-15
c19 sink9_A 0 5.49352e-16
c20 net_10 0 1.03782e-15
c21 sink10_A 0 4.48119e-16
c22 net_11 0 1.40567e-15
c23 sink11_A 0 9.00159e-16
c24 net_12 0 1.13794e-15
c25 sink12_B1 0 6.29708e-16
c26 net_13 0 1.31691e-15
c27 sink13_A 0 5.51961e-16
c28 net_14 0 2.03932e-15
c29 sink14_B1 0 8.48679e-16
c30 net_15 0 1.86857e-15
c31 sink15_A 0 4.10878e-16
c32 net_16 0 1.06117e-15
c33 sink16_B1 0 3.9282e-16
c34 net_17 0 1.48765e-15
c35 sink17_A1 0 7.8138e-16
c36 net_18 0 1.50054e-15
c37 sink18_A 0 5.56757e-16
c38 net_19 0 8.17477e-16
c39 sink19_A2 0 4.40799e-16
c40 net_20 0 1.5545e-15
c41 sink20_A 0 7.59265e-16
c42 net_21 0 1.35748e-15
c43 sink21_A 0 7.97312e-16
c44 net_22 0 1.20248e-15
c45 sink22_A 0 7.96189e-16
r1 driver_Y net_1 7.80716
r2 net_1 sink1_A 18.8752
r3 driver_Y net_2 17.0371
r4 net_2 sink2_A2 6.59632
r5 net_2 net_3 13.7557
r6 net_3 sink3_A 10.2458
r7 net_3 net_4 13.7994
r8 net_4 sink4_B1 16.5842
r9 net_4 net_5 19.5298
r10 net_5 sink5_A 11.6902
r11 net_2 net_6 17.6246
r12 net_6 sink6_B1 14.0202
r13 net_2 net_7 16.045
r14 net_7 sink7_B1 8.32832
r15 net_5 net_8 11.5743
r16 net_8 sink8_B1 11.8378
r17 net_5 net_9 14.6741
r18 net_9 sink9_A 11.576
r19 net_1 net_10 12.4262
r20 net_10 sink10_A 9.44281
r21 net_4 net_11 10.6521
r22 net_11 sink11_A 18.9683
r23 net_7 net_12 10.7096
r24 net_12 sink12_B1 13.2693
r25 net_5 net_13 16.1191
r26 net_13 sink13_A 11.631
r27 net_5 net_14 8.3321
r28 net_14 sink14_B1 17.8835
r29 net_1 net_15 10.8291
r30 net_15 sink15_A 8.65808
r31 net_4 net_16 14.0835
r32 net_16 sink16_B1 8.27755
r33 driver_Y net_17 14.8825
r34 net_17 sink17_A1 16.4653
r35 net_15 net_18 19.8875
r36 net_18 sink18_A 11.7321
r37 driver_Y net_19 7.93742
r38 net_19 sink19_A2 9.28857
r39 net_14 net_20 16.7573
r40 net_20 sink20_A 15.9993
r41 net_8 net_21 11.8039
r42 net_21 sink21_A 16.8011
r43 net_5 net_22 8.5614
r44 net_22 sink22_A 16.7774
