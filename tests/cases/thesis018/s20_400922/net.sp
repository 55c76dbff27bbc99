* Case thesis018/s20_400922: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.26288e-15
c2 net_1 0 3.23291e-15
c3 sink1_A 0 7.2335e-16
c4 net_2 0 2.28747e-15
c5 sink2_A2 0 8.97707e-16
c6 net_3 0 2.59032e-15
c7 sink3_B1 0 1.26415e-15
c8 net_4 0 4.57628e-15
c9 sink4_A 0 5.36494e-16
c10 net_5 0 2.98465e-15
c11 sink5_A 0 5.60982e-16
c12 net_6 0 1.34574e-15
c13 sink6_A 0 7.52347e-16
c14 net_7 0 2.26381e-15
c15 sink7_A2 0 5.16385e-16
c16 net_8 0 3.16294e-15
c17 sink8_A2 0 9.16813e-16
c18 net_9 0 2.25157e-15
c19 sink9_B1 0 6.83503e-16
c20 net_10 0 2.37364e-15
c21 sink10_A 0 6.80463e-16
c22 net_11 0 1.3606e-15
c23 sink11_A 0 4.84531e-16
c24 net_12 0 1.69857e-15
c25 sink12_A 0 1.14919e-15
c26 net_13 0 1.85539e-15
c27 sink13_A1 0 9.69937e-16
c28 net_14 0 1.24438e-15
c29 sink14_B1 0 4.05687e-16
c30 net_15 0 1.41494e-15
c31 sink15_A 0 8.64215e-16
c32 net_16 0 1.63318e-15
c33 sink16_A 0 8.95433e-16
c34 net_17 0 2.01898e-15
c35 sink17_A 0 1.10819e-15
c36 net_18 0 3.48383e-15
c37 sink18_A1 0 1.27731e-15
c38 net_19 0 1.60553e-15
c39 sink19_A 0 1.07578e-15
c40 net_20 0 2.25949e-15
c41 sink20_A 0 1.2092e-15
r1 driver_Y net_1 0.851061
r2 net_1 sink1_A 1.24702
r3 driver_Y net_2 1.05673
r4 net_2 sink2_A2 1.5476
r5 net_2 net_3 1.33914
r6 net_3 sink3_B1 2.17934
r7 net_1 net_4 1.65989
r8 net_4 sink4_A 0.924888
r9 net_1 net_5 0.638603
r10 net_5 sink5_A 0.967104
r11 net_4 net_6 1.02298
r12 net_6 sink6_A 1.29701
r13 net_4 net_7 1.49938
r14 net_7 sink7_A2 0.890222
r15 net_7 net_8 1.51309
r16 net_8 sink8_A2 1.58054
r17 net_1 net_9 1.1768
r18 net_9 sink9_B1 1.17832
r19 net_5 net_10 1.96952
r20 net_10 sink10_A 1.17308
r21 net_4 net_11 1.5103
r22 net_11 sink11_A 0.835307
r23 net_3 net_12 0.947097
r24 net_12 sink12_A 1.98115
r25 net_9 net_13 1.52647
r26 net_13 sink13_A1 1.67212
r27 net_8 net_14 1.44587
r28 net_14 sink14_B1 0.699384
r29 net_10 net_15 0.949429
r30 net_15 sink15_A 1.48986
r31 net_4 net_16 1.27183
r32 net_16 sink16_A 1.54368
r33 net_5 net_17 1.57016
r34 net_17 sink17_A 1.91046
r35 driver_Y net_18 1.99329
r36 net_18 sink18_A1 2.20201
r37 net_8 net_19 0.913257
r38 net_19 sink19_A 1.85459
r39 net_18 net_20 1.81064
r40 net_20 sink20_A 2.0846
