* Case met1/s08_2584076_shielded_slow_x2: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 9.21706e-15
c2 net_1 0 1.47455e-14
c3 sink1_B 0 2.26089e-15
c4 net_2 0 6.06981e-15
c5 sink2_B 0 3.61743e-15
c6 net_3 0 2.28208e-14
c7 sink3_A2 0 2.83027e-15
c8 net_4 0 1.58244e-14
c9 sink4_A 0 1.04486e-15
c10 net_5 0 1.46753e-14
c11 sink5_A 0 6.26373e-15
c12 net_6 0 7.15745e-15
c13 sink6_A2 0 3.33263e-15
c14 net_7 0 4.60538e-15
c15 sink7_A 0 2.96557e-15
c16 net_8 0 6.13557e-15
c17 sink8_A 0 3.69752e-15
r1 driver_Y net_1 107.992
r2 net_1 sink1_B 47.6418
r3 driver_Y net_2 51.6769
r4 net_2 sink2_B 76.2269
r5 net_1 net_3 155.086
r6 net_3 sink3_A2 59.6398
r7 net_3 net_4 185.56
r8 net_4 sink4_A 22.0173
r9 net_4 net_5 125.876
r10 net_5 sink5_A 131.99
r11 net_3 net_6 80.5972
r12 net_6 sink6_A2 70.2255
r13 driver_Y net_7 34.5543
r14 net_7 sink7_A 62.4908
r15 net_5 net_8 51.375
r16 net_8 sink8_A 77.9145
