* Case met1/s10_1050461_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.08612e-15
c2 net_1 0 1.37505e-14
c3 sink1_A 0 1.38238e-15
c4 net_2 0 2.64368e-15
c5 sink2_B1 0 1.10692e-15
c6 net_3 0 5.93746e-15
c7 sink3_A 0 1.64938e-15
c8 net_4 0 2.70064e-15
c9 sink4_A 0 1.66309e-15
c10 net_5 0 3.55293e-15
c11 sink5_A 0 1.52987e-15
c12 net_6 0 5.58277e-15
c13 sink6_A 0 2.23098e-15
c14 net_7 0 2.91299e-15
c15 sink7_B1 0 1.38864e-15
c16 net_8 0 3.58336e-15
c17 sink8_A 0 2.44883e-15
c18 net_9 0 4.40224e-15
c19 sink9_A 0 8.65444e-16
c20 net_10 0 4.98956e-15
c21 sink10_B1 0 2.54227e-15
r1 driver_Y net_1 65.031
r2 net_1 sink1_A 29.1297
r3 net_1 net_2 32.3828
r4 net_2 sink2_B1 23.3251
r5 net_1 net_3 42.6879
r6 net_3 sink3_A 34.756
r7 net_1 net_4 21.8633
r8 net_4 sink4_A 35.0449
r9 net_1 net_5 42.6302
r10 net_5 sink5_A 32.2375
r11 net_3 net_6 47.6711
r12 net_6 sink6_A 47.0114
r13 net_1 net_7 32.1213
r14 net_7 sink7_B1 29.2616
r15 net_1 net_8 23.9068
r16 net_8 sink8_A 51.6021
r17 net_6 net_9 22.9583
r18 net_9 sink9_A 18.2367
r19 net_9 net_10 51.5694
r20 net_10 sink10_B1 53.5711
