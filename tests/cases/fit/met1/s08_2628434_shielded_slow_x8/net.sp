* Case met1/s08_2628434_shielded_slow_x8: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.79472e-14
c2 net_1 0 2.22604e-13
c3 sink1_A 0 4.15588e-14
c4 net_2 0 1.62263e-13
c5 sink2_A1 0 6.04274e-14
c6 net_3 0 1.01634e-13
c7 sink3_B 0 6.99336e-14
c8 net_4 0 1.12161e-13
c9 sink4_A 0 4.74173e-14
c10 net_5 0 1.42355e-13
c11 sink5_A1 0 6.52497e-14
c12 net_6 0 9.22751e-14
c13 sink6_A1 0 1.89698e-14
c14 net_7 0 6.32579e-14
c15 sink7_A 0 3.22009e-14
c16 net_8 0 7.72014e-14
c17 sink8_A1 0 3.77535e-14
r1 driver_Y net_1 799.629
r2 net_1 sink1_A 875.732
r3 net_1 net_2 781.613
r4 net_2 sink2_A1 1273.33
r5 net_1 net_3 668.003
r6 net_3 sink3_B 1473.65
r7 net_2 net_4 1364.28
r8 net_4 sink4_A 999.183
r9 net_1 net_5 734.508
r10 net_5 sink5_A1 1374.95
r11 net_5 net_6 890.262
r12 net_6 sink6_A1 399.734
r13 net_6 net_7 654.436
r14 net_7 sink7_A 678.542
r15 net_1 net_8 831.251
r16 net_8 sink8_A1 795.547
