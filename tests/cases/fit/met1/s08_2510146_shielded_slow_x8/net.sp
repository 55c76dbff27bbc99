* Case met1/s08_2510146_shielded_slow_x8: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.24515e-14
c2 net_1 0 2.22961e-14
c3 sink1_A 0 7.08311e-15
c4 net_2 0 1.80921e-14
c5 sink2_A1 0 7.09392e-15
c6 net_3 0 9.46197e-15
c7 sink3_A2 0 4.98929e-15
c8 net_4 0 1.52825e-13
c9 sink4_A 0 3.19713e-15
c10 net_5 0 6.67075e-15
c11 sink5_A 0 2.58861e-15
c12 net_6 0 1.33315e-14
c13 sink6_A2 0 7.02432e-15
c14 net_7 0 7.82474e-15
c15 sink7_A 0 4.44958e-15
c16 net_8 0 1.89999e-13
c17 sink8_A 0 1.21931e-13
r1 driver_Y net_1 80.5858
r2 net_1 sink1_A 149.256
r3 net_1 net_2 145.736
r4 net_2 sink2_A1 149.484
r5 net_1 net_3 94.2488
r6 net_3 sink3_A2 105.135
r7 driver_Y net_4 1656.84
r8 net_4 sink4_A 67.3704
r9 net_2 net_5 86.0194
r10 net_5 sink5_A 54.5475
r11 net_4 net_6 61.7836
r12 net_6 sink6_A2 148.017
r13 net_6 net_7 71.1217
r14 net_7 sink7_A 93.7621
r15 net_4 net_8 1434.34
r16 net_8 sink8_A 2569.34
