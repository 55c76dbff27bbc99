* Case met1/s20_1208841_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.25489e-14
c2 net_1 0 2.19911e-14
c3 sink1_A 0 4.73796e-15
c4 net_2 0 1.74941e-14
c5 sink2_A1 0 6.32243e-15
c6 net_3 0 1.16701e-14
c7 sink3_A 0 3.674e-15
c8 net_4 0 1.44628e-14
c9 sink4_A2 0 2.11765e-15
c10 net_5 0 1.08237e-14
c11 sink5_A2 0 6.75267e-15
c12 net_6 0 1.81661e-14
c13 sink6_A 0 6.22475e-15
c14 net_7 0 1.33707e-14
c15 sink7_A 0 6.66625e-15
c16 net_8 0 9.73152e-15
c17 sink8_A 0 6.61916e-15
c18 net_9 0 8.42531e-15
c19 sink9_A 0 6.11603e-15
c20 net_10 0 2.69733e-14
c21 sink10_A 0 8.09779e-15
c22 net_11 0 1.04185e-14
c23 sink11_A2 0 2.73777e-15
c24 net_12 0 1.31972e-14
c25 sink12_B1 0 3.7975e-15
c26 net_13 0 2.08062e-14
c27 sink13_A 0 6.1229e-15
c28 net_14 0 1.16404e-14
c29 sink14_B 0 7.75678e-15
c30 net_15 0 1.07316e-14
c31 sink15_A 0 6.9632e-15
c32 net_16 0 1.56335e-14
c33 sink16_B1 0 8.28317e-15
c34 net_17 0 7.5011e-15
c35 sink17_A2 0 3.08548e-15
c36 net_18 0 8.72566e-15
c37 sink18_B 0 5.68447e-15
c38 net_19 0 1.35529e-14
c39 sink19_B 0 7.31274e-15
c40 net_20 0 1.23224e-14
c41 sink20_A 0 7.13532e-15
r1 driver_Y net_1 113.038
r2 net_1 sink1_A 99.8389
r3 net_1 net_2 92.5589
r4 net_2 sink2_A1 133.227
r5 driver_Y net_3 168.494
r6 net_3 sink3_A 77.419
r7 driver_Y net_4 174.354
r8 net_4 sink4_A2 44.6235
r9 net_4 net_5 85.7844
r10 net_5 sink5_A2 142.293
r11 driver_Y net_6 108.138
r12 net_6 sink6_A 131.169
r13 driver_Y net_7 75.692
r14 net_7 sink7_A 140.472
r15 net_7 net_8 65.584
r16 net_8 sink8_A 139.48
r17 net_1 net_9 48.6614
r18 net_9 sink9_A 128.878
r19 net_2 net_10 142.851
r20 net_10 sink10_A 170.638
r21 net_10 net_11 161.85
r22 net_11 sink11_A2 57.6906
r23 driver_Y net_12 101.992
r24 net_12 sink12_B1 80.0213
r25 net_12 net_13 96.0789
r26 net_13 sink13_A 129.022
r27 net_13 net_14 81.8362
r28 net_14 sink14_B 163.452
r29 net_6 net_15 79.4077
r30 net_15 sink15_A 146.729
r31 driver_Y net_16 154.887
r32 net_16 sink16_B1 174.544
r33 net_10 net_17 93.0466
r34 net_17 sink17_A2 65.0176
r35 net_6 net_18 64.0842
r36 net_18 sink18_B 119.784
r37 net_13 net_19 131.493
r38 net_19 sink19_B 154.095
r39 net_1 net_20 109.302
r40 net_20 sink20_A 150.356
