* Case met1/s22_939414: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.73402e-15
c2 net_1 0 2.76839e-15
c3 sink1_A 0 6.75529e-16
c4 net_2 0 1.78475e-15
c5 sink2_A 0 6.39037e-16
c6 net_3 0 1.7252e-15
c7 sink3_A 0 3.6329e-16
c8 net_4 0 7.63816e-16
c9 sink4_A 0 2.96346e-16
c10 net_5 0 2.7437e-15
c11 sink5_A 0 6.26776e-16
c12 net_6 0 1.90301e-15
c13 sink6_A 0 6.72151e-16
c14 net_7 0 1.80236e-15
c15 sink7_A 0 6.20946e-16
c16 net_8 0 1.46605e-15
c17 sink8_A 0 2.08029e-16
c18 net_9 0 8.98431e-16
c19 sink9_B 0 4.97397e-16
c20 net_10 0 1.73781e-15
c21 sink10_A 0 5.63793e-16
c22 net_11 0 1.40596e-15
c23 sink11_A 0 6.41657e-16
c24 net_12 0 1.22163e-15
c25 sink12_A 0 4.48523e-16
c26 net_13 0 1.08787e-15
c27 sink13_A 0 6.34305e-16
c28 net_14 0 8.99264e-16
c29 sink14_B 0 6.39955e-16
c30 net_15 0 1.04801e-15
c31 sink15_A1 0 4.88713e-16
c32 net_16 0 9.30443e-16
c33 sink16_A 0 6.51433e-16
c34 net_17 0 9.5787e-16
c35 sink17_A2 0 6.778e-16
c36 net_18 0 8.32341e-16
c37 sink18_A 0 4.6605e-16
c38 net_19 0 1.08337e-15
c39 sink19_A 0 6.35234e-16
c40 net_20 0 7.90992e-16
c41 sink20_A 0 2.92471e-16
c42 net_21 0 8.38307e-16
c43 sink21_B1 0 2.87862e-16
c44 net_22 0 6.69496e-16
c45 sink22_B1 0 2.10551e-16
r1 driver_Y net_1 9.94626
r2 net_1 sink1_A 14.2348
r3 net_1 net_2 13.6377
r4 net_2 sink2_A 13.4659
r5 net_1 net_3 10.6665
r6 net_3 sink3_A 7.65528
r7 net_1 net_4 9.85059
r8 net_4 sink4_A 6.24463
r9 driver_Y net_5 6.70714
r10 net_5 sink5_A 13.2075
r11 net_3 net_6 12.5677
r12 net_6 sink6_A 14.1637
r13 driver_Y net_7 12.1676
r14 net_7 sink7_A 13.0846
r15 net_6 net_8 13.3691
r16 net_8 sink8_A 4.38361
r17 net_5 net_9 8.45062
r18 net_9 sink9_B 10.4812
r19 net_8 net_10 13.14
r20 net_10 sink10_A 11.8803
r21 net_5 net_11 4.32004
r22 net_11 sink11_A 13.5211
r23 net_7 net_12 6.8479
r24 net_12 sink12_A 9.45133
r25 net_5 net_13 9.55759
r26 net_13 sink13_A 13.3661
r27 net_3 net_14 5.46419
r28 net_14 sink14_B 13.4852
r29 net_11 net_15 11.7855
r30 net_15 sink15_A1 10.2982
r31 net_7 net_16 5.87933
r32 net_16 sink16_A 13.7271
r33 net_5 net_17 5.90166
r34 net_17 sink17_A2 14.2827
r35 driver_Y net_18 7.71854
r36 net_18 sink18_A 9.82065
r37 net_12 net_19 9.44312
r38 net_19 sink19_A 13.3857
r39 net_2 net_20 10.5049
r40 net_20 sink20_A 6.16299
r41 net_10 net_21 11.599
r42 net_21 sink21_B1 6.06587
r43 net_5 net_22 9.67093
r44 net_22 sink22_B1 4.43676
