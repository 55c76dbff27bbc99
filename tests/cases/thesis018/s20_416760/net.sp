* Case thesis018/s20_416760: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.7943e-15
c2 net_1 0 1.57432e-14
c3 sink1_A1 0 3.69096e-15
c4 net_2 0 1.06967e-14
c5 sink2_A 0 3.5873e-15
c6 net_3 0 1.33186e-14
c7 sink3_A 0 4.69568e-15
c8 net_4 0 1.11587e-14
c9 sink4_A 0 3.37524e-15
c10 net_5 0 1.83285e-14
c11 sink5_A 0 2.10089e-15
c12 net_6 0 6.0756e-15
c13 sink6_A 0 3.57898e-15
c14 net_7 0 7.71046e-15
c15 sink7_B 0 2.33999e-15
c16 net_8 0 1.82532e-14
c17 sink8_B 0 4.58154e-15
c18 net_9 0 7.57257e-15
c19 sink9_B 0 5.27789e-15
c20 net_10 0 9.80676e-15
c21 sink10_A 0 2.07583e-15
c22 net_11 0 1.91215e-14
c23 sink11_B1 0 4.3154e-15
c24 net_12 0 7.74104e-15
c25 sink12_A 0 4.79199e-15
c26 net_13 0 6.39771e-15
c27 sink13_A 0 4.0786e-15
c28 net_14 0 5.90123e-15
c29 sink14_A1 0 1.72476e-15
c30 net_15 0 1.21551e-14
c31 sink15_A2 0 3.6447e-15
c32 net_16 0 6.69005e-15
c33 sink16_A 0 3.17991e-15
c34 net_17 0 6.04729e-15
c35 sink17_A 0 1.3995e-15
c36 net_18 0 9.30897e-15
c37 sink18_A 0 3.19969e-15
c38 net_19 0 4.45396e-15
c39 sink19_A 0 2.5013e-15
c40 net_20 0 5.43316e-15
c41 sink20_A 0 3.9443e-15
r1 driver_Y net_1 8.53918
r2 net_1 sink1_A1 6.36302
r3 net_1 net_2 2.9978
r4 net_2 sink2_A 6.18432
r5 driver_Y net_3 6.62175
r6 net_3 sink3_A 8.09512
r7 net_1 net_4 4.93643
r8 net_4 sink4_A 5.81874
r9 net_4 net_5 8.48186
r10 net_5 sink5_A 3.62182
r11 net_1 net_6 4.30404
r12 net_6 sink6_A 6.16998
r13 net_2 net_7 9.25842
r14 net_7 sink7_B 4.03403
r15 net_5 net_8 6.36207
r16 net_8 sink8_B 7.89834
r17 net_8 net_9 3.95591
r18 net_9 sink9_B 9.09881
r19 net_3 net_10 8.24372
r20 net_10 sink10_A 3.57862
r21 net_5 net_11 9.13355
r22 net_11 sink11_B1 7.43953
r23 net_10 net_12 5.08402
r24 net_12 sink12_A 8.26114
r25 net_5 net_13 3.99803
r26 net_13 sink13_A 7.0313
r27 net_8 net_14 7.20002
r28 net_14 sink14_A1 2.9734
r29 net_11 net_15 6.65892
r30 net_15 sink15_A2 6.28327
r31 net_8 net_16 6.05131
r32 net_16 sink16_A 5.482
r33 net_15 net_17 8.01256
r34 net_17 sink17_A 2.41267
r35 net_11 net_18 7.1658
r36 net_18 sink18_A 5.5161
r37 net_18 net_19 3.36629
r38 net_19 sink19_A 4.31211
r39 net_11 net_20 2.56671
r40 net_20 sink20_A 6.79978
