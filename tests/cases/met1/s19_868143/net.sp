* Case met1/s19_868143: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.70938e-14
c2 net_1 0 4.61272e-14
c3 sink1_B 0 1.20828e-14
c4 net_2 0 5.01303e-14
c5 sink2_A 0 1.39749e-14
c6 net_3 0 3.74808e-14
c7 sink3_B1 0 8.26915e-15
c8 net_4 0 3.79124e-14
c9 sink4_A 0 1.09447e-14
c10 net_5 0 3.60782e-14
c11 sink5_A2 0 1.06947e-14
c12 net_6 0 1.72882e-14
c13 sink6_A 0 1.01938e-14
c14 net_7 0 3.10455e-14
c15 sink7_B 0 5.15217e-15
c16 net_8 0 3.03715e-14
c17 sink8_A 0 4.64728e-15
c18 net_9 0 2.36037e-14
c19 sink9_A 0 1.08159e-14
c20 net_10 0 3.59246e-14
c21 sink10_B 0 4.61918e-15
c22 net_11 0 1.48177e-14
c23 sink11_A1 0 7.15223e-15
c24 net_12 0 1.96891e-14
c25 sink12_A1 0 9.57323e-15
c26 net_13 0 1.67595e-14
c27 sink13_A 0 6.02239e-15
c28 net_14 0 3.00478e-14
c29 sink14_A 0 1.40128e-14
c30 net_15 0 1.75083e-14
c31 sink15_A 0 8.47788e-15
c32 net_16 0 1.96449e-14
c33 sink16_B 0 7.16384e-15
c34 net_17 0 2.01968e-14
c35 sink17_A 0 9.451e-15
c36 net_18 0 1.15882e-14
c37 sink18_B 0 5.14415e-15
c38 net_19 0 2.12158e-14
c39 sink19_B 0 1.32659e-14
r1 driver_Y net_1 247.409
r2 net_1 sink1_B 254.61
r3 net_1 net_2 171.328
r4 net_2 sink2_A 294.482
r5 net_1 net_3 162.862
r6 net_3 sink3_B1 174.248
r7 net_2 net_4 160.019
r8 net_4 sink4_A 230.629
r9 driver_Y net_5 112.794
r10 net_5 sink5_A2 225.36
r11 net_5 net_6 149.493
r12 net_6 sink6_A 214.805
r13 net_4 net_7 195.084
r14 net_7 sink7_B 108.567
r15 net_5 net_8 272.598
r16 net_8 sink8_A 97.928
r17 net_8 net_9 269.466
r18 net_9 sink9_A 227.915
r19 net_7 net_10 160.255
r20 net_10 sink10_B 97.336
r21 net_10 net_11 161.527
r22 net_11 sink11_A1 150.713
r23 net_4 net_12 213.163
r24 net_12 sink12_A1 201.728
r25 net_3 net_13 226.254
r26 net_13 sink13_A 126.904
r27 net_10 net_14 337.891
r28 net_14 sink14_A 295.28
r29 net_7 net_15 190.289
r30 net_15 sink15_A 178.647
r31 net_2 net_16 263.003
r32 net_16 sink16_B 150.957
r33 net_3 net_17 226.437
r34 net_17 sink17_A 199.153
r35 net_1 net_18 135.789
r36 net_18 sink18_B 108.398
r37 net_2 net_19 167.521
r38 net_19 sink19_B 279.54
