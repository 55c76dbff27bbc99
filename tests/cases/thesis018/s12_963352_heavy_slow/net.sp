* Case thesis018/s12_963352_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.02907e-14
c2 net_1 0 1.52035e-14
c3 sink1_A 0 1.91771e-15
c4 net_2 0 7.36146e-15
c5 sink2_B1 0 2.79119e-15
c6 net_3 0 8.15125e-15
c7 sink3_A 0 1.38802e-15
c8 net_4 0 5.29625e-15
c9 sink4_A 0 1.49962e-15
c10 net_5 0 6.88769e-15
c11 sink5_A1 0 1.75215e-15
c12 net_6 0 1.86803e-14
c13 sink6_A 0 3.55242e-15
c14 net_7 0 1.17052e-14
c15 sink7_A1 0 4.28105e-15
c16 net_8 0 1.16298e-14
c17 sink8_A 0 4.45546e-15
c18 net_9 0 7.43561e-15
c19 sink9_A 0 4.71991e-15
c20 net_10 0 1.00309e-14
c21 sink10_A 0 1.72256e-15
c22 net_11 0 6.48045e-15
c23 sink11_A2 0 2.87085e-15
c24 net_12 0 8.61779e-15
c25 sink12_A 0 4.52306e-15
r1 driver_Y net_1 6.17167
r2 net_1 sink1_A 3.30604
r3 net_1 net_2 7.87892
r4 net_2 sink2_B1 4.81187
r5 driver_Y net_3 5.0238
r6 net_3 sink3_A 2.39288
r7 driver_Y net_4 6.54519
r8 net_4 sink4_A 2.58527
r9 net_1 net_5 8.85341
r10 net_5 sink5_A1 3.02063
r11 net_3 net_6 6.63566
r12 net_6 sink6_A 6.1242
r13 net_6 net_7 8.11705
r14 net_7 sink7_A1 7.38031
r15 net_6 net_8 5.10425
r16 net_8 sink8_A 7.681
r17 net_7 net_9 4.68173
r18 net_9 sink9_A 8.13688
r19 net_8 net_10 7.26402
r20 net_10 sink10_A 2.9696
r21 net_6 net_11 6.22276
r22 net_11 sink11_A2 4.9492
r23 net_10 net_12 7.05911
r24 net_12 sink12_A 7.79753
