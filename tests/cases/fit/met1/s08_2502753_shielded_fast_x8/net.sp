* Case met1/s08_2502753_shielded_fast_x8: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.20873e-13
c2 net_1 0 1.9531e-13
c3 sink1_B 0 8.98033e-16
c4 net_2 0 1.68321e-13
c5 sink2_A 0 9.55813e-14
c6 net_3 0 1.40385e-15
c7 sink3_B1 0 1.00502e-15
c8 net_4 0 2.79341e-15
c9 sink4_A2 0 8.69397e-16
c10 net_5 0 2.0021e-15
c11 sink5_A1 0 9.29015e-16
c12 net_6 0 2.05102e-15
c13 sink6_A 0 1.12771e-15
c14 net_7 0 1.25114e-15
c15 sink7_A1 0 7.3479e-16
c16 net_8 0 1.56975e-15
c17 sink8_A 0 1.20954e-15
r1 driver_Y net_1 2527.77
r2 net_1 sink1_B 18.9235
r3 net_1 net_2 1532.79
r4 net_2 sink2_A 2014.1
r5 driver_Y net_3 8.40406
r6 net_3 sink3_B1 21.178
r7 net_1 net_4 21.0869
r8 net_4 sink4_A2 18.32
r9 net_1 net_5 15.0217
r10 net_5 sink5_A1 19.5763
r11 net_4 net_6 19.4561
r12 net_6 sink6_A 23.7633
r13 driver_Y net_7 10.8805
r14 net_7 sink7_A1 15.4836
r15 net_5 net_8 7.59046
r16 net_8 sink8_A 25.4876
