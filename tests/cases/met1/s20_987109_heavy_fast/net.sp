* Case met1/s20_987109_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.61618e-14
c2 net_1 0 1.89609e-14
c3 sink1_A 0 2.76345e-15
c4 net_2 0 1.27476e-14
c5 sink2_A2 0 5.09624e-15
c6 net_3 0 9.0709e-15
c7 sink3_A1 0 2.94561e-15
c8 net_4 0 2.10661e-14
c9 sink4_A 0 4.009e-15
c10 net_5 0 1.39889e-14
c11 sink5_B 0 2.76307e-15
c12 net_6 0 4.07945e-15
c13 sink6_A 0 1.48738e-15
c14 net_7 0 1.82755e-14
c15 sink7_A 0 4.54588e-15
c16 net_8 0 8.15999e-15
c17 sink8_B 0 3.89798e-15
c18 net_9 0 1.26592e-14
c19 sink9_A1 0 3.87085e-15
c20 net_10 0 4.07842e-15
c21 sink10_A 0 1.7928e-15
c22 net_11 0 5.86434e-15
c23 sink11_B 0 2.60886e-15
c24 net_12 0 7.55355e-15
c25 sink12_A 0 4.85774e-15
c26 net_13 0 1.053e-14
c27 sink13_A 0 2.48325e-15
c28 net_14 0 6.96162e-15
c29 sink14_A 0 2.97415e-15
c30 net_15 0 8.68936e-15
c31 sink15_A2 0 2.12964e-15
c32 net_16 0 8.4632e-15
c33 sink16_B 0 3.16205e-15
c34 net_17 0 7.27979e-15
c35 sink17_B1 0 4.1231e-15
c36 net_18 0 7.52144e-15
c37 sink18_A 0 2.87161e-15
c38 net_19 0 8.71799e-15
c39 sink19_B 0 4.89249e-15
c40 net_20 0 7.79286e-15
c41 sink20_A 0 2.62136e-15
r1 driver_Y net_1 80.9353
r2 net_1 sink1_A 58.2319
r3 driver_Y net_2 103.867
r4 net_2 sink2_A2 107.389
r5 net_2 net_3 57.3638
r6 net_3 sink3_A1 62.0704
r7 driver_Y net_4 70.2239
r8 net_4 sink4_A 84.4781
r9 net_1 net_5 107.777
r10 net_5 sink5_B 58.2237
r11 net_1 net_6 54.6203
r12 net_6 sink6_A 31.3423
r13 net_4 net_7 90.4222
r14 net_7 sink7_A 95.7912
r15 net_4 net_8 89.8098
r16 net_8 sink8_B 82.1386
r17 net_7 net_9 73.4837
r18 net_9 sink9_A1 81.567
r19 net_5 net_10 48.1628
r20 net_10 sink10_A 37.7782
r21 net_7 net_11 68.5999
r22 net_11 sink11_B 54.9742
r23 net_7 net_12 56.8065
r24 net_12 sink12_A 102.363
r25 driver_Y net_13 85.5373
r26 net_13 sink13_A 52.3274
r27 net_13 net_14 84.0245
r28 net_14 sink14_A 62.6717
r29 net_3 net_15 71.709
r30 net_15 sink15_A2 44.8761
r31 net_9 net_16 111.706
r32 net_16 sink16_B 66.6311
r33 net_15 net_17 66.5182
r34 net_17 sink17_B1 86.8824
r35 net_1 net_18 97.9819
r36 net_18 sink18_A 60.5109
r37 net_5 net_19 80.6114
r38 net_19 sink19_B 103.095
r39 net_4 net_20 108.974
r40 net_20 sink20_A 55.2377
