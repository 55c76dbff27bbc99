* Case met1/s08_2665399_shielded_fast_x15: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.13068e-14
c2 net_1 0 1.18189e-13
c3 sink1_A1 0 3.07926e-15
c4 net_2 0 8.7464e-14
c5 sink2_A1 0 3.44234e-15
c6 net_3 0 1.04021e-14
c7 sink3_B 0 4.5247e-15
c8 net_4 0 8.05969e-15
c9 sink4_A 0 4.17209e-15
c10 net_5 0 1.01056e-13
c11 sink5_B 0 6.9139e-15
c12 net_6 0 1.19785e-14
c13 sink6_A1 0 5.63265e-15
c14 net_7 0 9.68653e-15
c15 sink7_A 0 6.61678e-15
c16 net_8 0 1.34085e-13
c17 sink8_B1 0 6.4896e-14
r1 driver_Y net_1 1168.01
r2 net_1 sink1_A1 64.8865
r3 net_1 net_2 1175.67
r4 net_2 sink2_A1 72.5374
r5 driver_Y net_3 123.85
r6 net_3 sink3_B 95.345
r7 net_1 net_4 81.9201
r8 net_4 sink4_A 87.9147
r9 net_2 net_5 525.808
r10 net_5 sink5_B 145.691
r11 net_2 net_6 69.0345
r12 net_6 sink6_A1 118.692
r13 net_6 net_7 64.6862
r14 net_7 sink7_A 139.43
r15 net_5 net_8 1457.97
r16 net_8 sink8_B1 1367.5
