* Case met1/s21_915657: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.85815e-14
c2 net_1 0 1.64172e-14
c3 sink1_A 0 3.31754e-15
c4 net_2 0 1.50515e-14
c5 sink2_A 0 2.68913e-15
c6 net_3 0 9.76567e-15
c7 sink3_A 0 4.17604e-15
c8 net_4 0 1.67424e-14
c9 sink4_A 0 3.84196e-15
c10 net_5 0 1.48363e-14
c11 sink5_A 0 4.43901e-15
c12 net_6 0 1.12808e-14
c13 sink6_A1 0 3.24837e-15
c14 net_7 0 2.49834e-14
c15 sink7_A 0 2.6461e-15
c16 net_8 0 1.36656e-14
c17 sink8_A 0 6.78882e-15
c18 net_9 0 9.57301e-15
c19 sink9_A 0 5.85009e-15
c20 net_10 0 1.98511e-14
c21 sink10_A 0 2.96348e-15
c22 net_11 0 1.22965e-14
c23 sink11_A 0 2.96825e-15
c24 net_12 0 1.3504e-14
c25 sink12_A 0 6.44831e-15
c26 net_13 0 1.79538e-14
c27 sink13_A 0 4.24107e-15
c28 net_14 0 1.68595e-14
c29 sink14_A 0 3.65252e-15
c30 net_15 0 8.94682e-15
c31 sink15_A1 0 2.217e-15
c32 net_16 0 1.2455e-14
c33 sink16_B 0 5.87414e-15
c34 net_17 0 9.32049e-15
c35 sink17_B1 0 2.83015e-15
c36 net_18 0 1.11502e-14
c37 sink18_A 0 5.51599e-15
c38 net_19 0 1.06015e-14
c39 sink19_B 0 6.76456e-15
c40 net_20 0 1.12142e-14
c41 sink20_B1 0 6.34302e-15
c42 net_21 0 7.46335e-15
c43 sink21_A 0 4.92687e-15
r1 driver_Y net_1 123.871
r2 net_1 sink1_A 69.9077
r3 driver_Y net_2 128.29
r4 net_2 sink2_A 56.6657
r5 net_1 net_3 73.7176
r6 net_3 sink3_A 87.9981
r7 net_2 net_4 132.212
r8 net_4 sink4_A 80.9582
r9 driver_Y net_5 94.6219
r10 net_5 sink5_A 93.5393
r11 net_3 net_6 44.0677
r12 net_6 sink6_A1 68.45
r13 net_6 net_7 125.193
r14 net_7 sink7_A 55.759
r15 net_7 net_8 144.908
r16 net_8 sink8_A 143.055
r17 net_1 net_9 78.4498
r18 net_9 sink9_A 123.274
r19 net_5 net_10 124.471
r20 net_10 sink10_A 62.4468
r21 net_10 net_11 47.8865
r22 net_11 sink11_A 62.5473
r23 net_11 net_12 148.679
r24 net_12 sink12_A 135.88
r25 net_7 net_13 147.145
r26 net_13 sink13_A 89.3683
r27 net_4 net_14 139.627
r28 net_14 sink14_A 76.9664
r29 net_13 net_15 141.812
r30 net_15 sink15_A1 46.7169
r31 net_14 net_16 138.672
r32 net_16 sink16_B 123.781
r33 driver_Y net_17 136.765
r34 net_17 sink17_B1 59.6373
r35 driver_Y net_18 118.726
r36 net_18 sink18_A 116.234
r37 net_10 net_19 80.8531
r38 net_19 sink19_B 142.544
r39 net_10 net_20 102.647
r40 net_20 sink20_B1 133.661
r41 net_7 net_21 53.4489
r42 net_21 sink21_A 103.82
