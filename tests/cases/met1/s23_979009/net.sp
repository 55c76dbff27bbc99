* Case met1/s23_979009: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.72746e-16
c2 net_1 0 1.08615e-15
c3 sink1_A1 0 2.52727e-16
c4 net_2 0 1.30416e-15
c5 sink2_A 0 1.65654e-16
c6 net_3 0 6.59765e-16
c7 sink3_B 0 1.20139e-16
c8 net_4 0 8.05341e-16
c9 sink4_B1 0 2.29447e-16
c10 net_5 0 9.19091e-16
c11 sink5_A 0 1.14829e-16
c12 net_6 0 8.61435e-16
c13 sink6_A 0 2.03168e-16
c14 net_7 0 6.07038e-16
c15 sink7_A1 0 1.3502e-16
c16 net_8 0 8.85337e-16
c17 sink8_A 0 2.36987e-16
c18 net_9 0 7.2802e-16
c19 sink9_A1 0 1.75829e-16
c20 net_10 0 3.71574e-16
c21 sink10_B1 0 1.121e-16
c22 net_11 0 8.34473e-16
c23 sink11_A 0 2.36947e-16
c24 net_12 0 4.40405e-16
c25 sink12_A 0 2.12432e-16
c26 net_13 0 4.47041e-16
c27 sink13_A 0 2.41527e-16
c28 net_14 0 5.29814e-16
c29 sink14_A 0 2.47276e-16
c30 net_15 0 5.38648e-16
c31 sink15_A 0 1.47757e-16
c32 net_16 0 5.102e-16
c33 sink16_A 0 2.79964e-16
c34 net_17 0 5.38771e-16
c35 sink17_B 0 3.01383e-16
c36 net_18 0 5.12223e-16
c37 sink18_A 0 2.4752e-16
c38 net_19 0 4.86204e-16
c39 sink19_A 0 2.8898e-16
c40 net_20 0 3.13215e-16
c41 sink20_A 0 1.50043e-16
c42 net_21 0 5.70596e-16
c43 sink21_B 0 2.79666e-16
c44 net_22 0 3.55649e-16
c45 sink22_A 0 2.27512e-16
c46 net_23 0 4.40859e-16
c47 sink23_A1 0 2.24905e-16
r1 driver_Y net_1 3.55593
r2 net_1 sink1_A1 5.3255
r3 driver_Y net_2 3.66149
r4 net_2 sink2_A 3.49068
r5 net_2 net_3 5.11308
r6 net_3 sink3_B 2.53159
r7 net_1 net_4 6.18162
r8 net_4 sink4_B1 4.83495
r9 net_3 net_5 6.25797
r10 net_5 sink5_A 2.41969
r11 net_5 net_6 4.55903
r12 net_6 sink6_A 4.28119
r13 net_1 net_7 4.38599
r14 net_7 sink7_A1 2.84515
r15 net_6 net_8 4.50816
r16 net_8 sink8_A 4.99381
r17 net_2 net_9 6.05798
r18 net_9 sink9_A1 3.7051
r19 net_8 net_10 5.46767
r20 net_10 sink10_B1 2.36218
r21 net_7 net_11 5.56044
r22 net_11 sink11_A 4.99297
r23 net_6 net_12 4.80388
r24 net_12 sink12_A 4.4764
r25 net_11 net_13 4.33061
r26 net_13 sink13_A 5.08949
r27 net_4 net_14 5.95368
r28 net_14 sink14_A 5.21063
r29 net_8 net_15 3.68628
r30 net_15 sink15_A 3.11355
r31 driver_Y net_16 4.85155
r32 net_16 sink16_A 5.89943
r33 net_2 net_17 5.00227
r34 net_17 sink17_B 6.35077
r35 net_9 net_18 5.57785
r36 net_18 sink18_A 5.21577
r37 net_2 net_19 4.15593
r38 net_19 sink19_A 6.08943
r39 net_1 net_20 3.43837
r40 net_20 sink20_A 3.16173
r41 net_5 net_21 6.13051
r42 net_21 sink21_B 5.89316
r43 net_11 net_22 2.70011
r44 net_22 sink22_A 4.79416
r45 net_15 net_23 4.55061
r46 net_23 sink23_A1 4.73923
