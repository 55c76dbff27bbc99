* Case met1/s08_2554504_shielded_slow_x15: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.72313e-13
c2 net_1 0 3.36847e-13
c3 sink1_A2 0 1.64619e-13
c4 net_2 0 1.27114e-16
c5 sink2_A2 0 4.23715e-17
c6 net_3 0 8.4743e-17
c7 sink3_B 0 4.23715e-17
c8 net_4 0 1.27114e-16
c9 sink4_A 0 4.23715e-17
c10 net_5 0 1.27114e-16
c11 sink5_A 0 4.23715e-17
c12 net_6 0 8.4743e-17
c13 sink6_B 0 4.23715e-17
c14 net_7 0 8.4743e-17
c15 sink7_B 0 4.23715e-17
c16 net_8 0 8.4743e-17
c17 sink8_A 0 4.23715e-17
r1 driver_Y net_1 3628.31
r2 net_1 sink1_A2 3468.88
r3 driver_Y net_2 0.892857
r4 net_2 sink2_A2 0.892857
r5 driver_Y net_3 0.892857
r6 net_3 sink3_B 0.892857
r7 net_2 net_4 0.892857
r8 net_4 sink4_A 0.892857
r9 net_4 net_5 0.892857
r10 net_5 sink5_A 0.892857
r11 net_1 net_6 0.892857
r12 net_6 sink6_B 0.892857
r13 net_5 net_7 0.892857
r14 net_7 sink7_B 0.892857
r15 driver_Y net_8 0.892857
r16 net_8 sink8_A 0.892857
