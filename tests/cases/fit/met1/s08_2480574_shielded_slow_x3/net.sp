* Case met1/s08_2480574_shielded_slow_x3: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.35595e-14
c2 net_1 0 6.33391e-14
c3 sink1_A 0 2.4286e-15
c4 net_2 0 6.60143e-14
c5 sink2_B1 0 4.64443e-15
c6 net_3 0 1.02751e-14
c7 sink3_B 0 4.87403e-15
c8 net_4 0 1.39067e-14
c9 sink4_B 0 6.18994e-15
c10 net_5 0 4.44076e-14
c11 sink5_A 0 1.79097e-14
c12 net_6 0 5.45806e-15
c13 sink6_B 0 2.64681e-15
c14 net_7 0 1.0186e-14
c15 sink7_A 0 5.20623e-15
c16 net_8 0 5.27072e-15
c17 sink8_A 0 3.07651e-15
r1 driver_Y net_1 652.598
r2 net_1 sink1_A 51.1758
r3 net_1 net_2 630.915
r4 net_2 sink2_B1 97.868
r5 driver_Y net_3 54.5727
r6 net_3 sink3_B 102.706
r7 net_2 net_4 103.912
r8 net_4 sink4_B 130.435
r9 net_2 net_5 558.366
r10 net_5 sink5_A 377.396
r11 net_3 net_6 59.2389
r12 net_6 sink6_B 55.7739
r13 net_4 net_7 58.6967
r14 net_7 sink7_A 109.706
r15 net_7 net_8 46.2367
r16 net_8 sink8_A 64.8286
