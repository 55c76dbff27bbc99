* Case met1/s08_2658006_shielded_slow_x13: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.2268e-13
c2 net_1 0 2.52632e-13
c3 sink1_A 0 1.06338e-13
c4 net_2 0 3.74562e-14
c5 sink2_A 0 1.8575e-14
c6 net_3 0 4.08516e-14
c7 sink3_A2 0 1.57115e-14
c8 net_4 0 3.0767e-14
c9 sink4_A 0 1.66468e-14
c10 net_5 0 2.00173e-14
c11 sink5_A2 0 1.20663e-14
c12 net_6 0 4.52964e-14
c13 sink6_A2 0 1.60136e-14
c14 net_7 0 2.61132e-14
c15 sink7_A 0 1.81911e-14
c16 net_8 0 3.17435e-14
c17 sink8_B1 0 1.81847e-14
r1 driver_Y net_1 2418.2
r2 net_1 sink1_A 2240.76
r3 net_1 net_2 165.656
r4 net_2 sink2_A 391.415
r5 net_2 net_3 232.212
r6 net_3 sink3_A2 331.074
r7 net_3 net_4 297.543
r8 net_4 sink4_A 350.783
r9 net_1 net_5 167.544
r10 net_5 sink5_A2 254.263
r11 net_1 net_6 331.34
r12 net_6 sink6_A2 337.44
r13 driver_Y net_7 166.937
r14 net_7 sink7_A 383.324
r15 net_6 net_8 285.712
r16 net_8 sink8_B1 383.191
