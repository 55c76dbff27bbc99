* Case thesis018/s12_2133103_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.1519e-14
c2 net_1 0 1.09591e-14
c3 sink1_B 0 3.0566e-15
c4 net_2 0 1.06293e-14
c5 sink2_B1 0 3.99583e-15
c6 net_3 0 6.18194e-15
c7 sink3_B1 0 4.58917e-15
c8 net_4 0 1.30641e-14
c9 sink4_A 0 3.76495e-15
c10 net_5 0 5.71002e-15
c11 sink5_A 0 2.73994e-15
c12 net_6 0 5.04324e-15
c13 sink6_A 0 2.9721e-15
c14 net_7 0 9.66734e-15
c15 sink7_A 0 1.30438e-15
c16 net_8 0 9.44693e-15
c17 sink8_A 0 4.72672e-15
c18 net_9 0 4.88687e-15
c19 sink9_A 0 3.38647e-15
c20 net_10 0 5.03403e-15
c21 sink10_A 0 2.96547e-15
c22 net_11 0 7.34593e-15
c23 sink11_B 0 2.80352e-15
c24 net_12 0 5.84764e-15
c25 sink12_A1 0 2.97865e-15
r1 driver_Y net_1 5.79268
r2 net_1 sink1_B 5.26942
r3 driver_Y net_2 5.11929
r4 net_2 sink2_B1 6.88861
r5 net_2 net_3 2.74586
r6 net_3 sink3_B1 7.91149
r7 driver_Y net_4 3.82595
r8 net_4 sink4_A 6.49058
r9 driver_Y net_5 5.12027
r10 net_5 sink5_A 4.72351
r11 net_2 net_6 3.57053
r12 net_6 sink6_A 5.12375
r13 net_4 net_7 7.25937
r14 net_7 sink7_A 2.24869
r15 net_7 net_8 4.57132
r16 net_8 sink8_A 8.14862
r17 net_7 net_9 2.58662
r18 net_9 sink9_A 5.8381
r19 net_8 net_10 3.56609
r20 net_10 sink10_A 5.11231
r21 net_1 net_11 7.83088
r22 net_11 sink11_B 4.83313
r23 net_4 net_12 4.946
r24 net_12 sink12_A1 5.13503
