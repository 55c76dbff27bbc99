* Case met1/s08_2569290_shielded_slow_x1: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.54449e-14
c2 net_1 0 7.86406e-14
c3 sink1_A1 0 1.90847e-14
c4 net_2 0 1.82174e-13
c5 sink2_A 0 2.66748e-14
c6 net_3 0 9.45134e-14
c7 sink3_A 0 2.30699e-14
c8 net_4 0 7.32431e-14
c9 sink4_A 0 5.24731e-14
c10 net_5 0 7.12636e-14
c11 sink5_B 0 3.51056e-14
c12 net_6 0 1.71068e-13
c13 sink6_A 0 5.88883e-14
c14 net_7 0 1.13045e-14
c15 sink7_A 0 7.64484e-15
c16 net_8 0 7.25023e-14
c17 sink8_A 0 1.94421e-14
r1 driver_Y net_1 1254.97
r2 net_1 sink1_A1 402.156
r3 driver_Y net_2 124.094
r4 net_2 sink2_A 562.095
r5 net_2 net_3 1067.8
r6 net_3 sink3_A 486.132
r7 net_3 net_4 437.668
r8 net_4 sink4_A 1105.72
r9 net_2 net_5 761.925
r10 net_5 sink5_B 739.75
r11 net_2 net_6 1245.77
r12 net_6 sink6_A 1240.9
r13 net_2 net_7 77.1167
r14 net_7 sink7_A 161.093
r15 net_6 net_8 1118.09
r16 net_8 sink8_A 409.686
