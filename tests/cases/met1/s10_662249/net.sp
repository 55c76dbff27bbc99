* Case met1/s10_662249: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.2262e-15
c2 net_1 0 1.19442e-15
c3 sink1_A1 0 2.14878e-16
c4 net_2 0 7.50411e-16
c5 sink2_A2 0 2.693e-16
c6 net_3 0 1.08439e-15
c7 sink3_B 0 5.31194e-16
c8 net_4 0 1.5248e-15
c9 sink4_B 0 5.84184e-16
c10 net_5 0 6.27924e-16
c11 sink5_A 0 3.34816e-16
c12 net_6 0 1.19387e-15
c13 sink6_A 0 5.39187e-16
c14 net_7 0 5.33783e-16
c15 sink7_A 0 2.29003e-16
c16 net_8 0 6.84432e-16
c17 sink8_A 0 2.65085e-16
c18 net_9 0 9.11523e-16
c19 sink9_A 0 6.08512e-16
c20 net_10 0 5.02442e-16
c21 sink10_A2 0 2.55786e-16
r1 driver_Y net_1 5.658
r2 net_1 sink1_A1 4.52793
r3 driver_Y net_2 10.138
r4 net_2 sink2_A2 5.67472
r5 driver_Y net_3 5.48064
r6 net_3 sink3_B 11.1934
r7 driver_Y net_4 4.56194
r8 net_4 sink4_B 12.31
r9 net_3 net_5 6.17642
r10 net_5 sink5_A 7.05528
r11 net_1 net_6 8.59802
r12 net_6 sink6_A 11.3618
r13 net_4 net_7 6.42236
r14 net_7 sink7_A 4.82559
r15 net_4 net_8 8.83653
r16 net_8 sink8_A 5.5859
r17 net_1 net_9 6.38506
r18 net_9 sink9_A 12.8226
r19 net_6 net_10 5.19756
r20 net_10 sink10_A2 5.38996
