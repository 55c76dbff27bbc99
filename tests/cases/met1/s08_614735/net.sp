* Case met1/s08_614735: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.52427e-16
c2 net_1 0 8.1132e-16
c3 sink1_A2 0 2.30887e-16
c4 net_2 0 1.52524e-15
c5 sink2_A 0 4.52789e-16
c6 net_3 0 6.37486e-16
c7 sink3_A 0 3.45607e-16
c8 net_4 0 6.1882e-16
c9 sink4_A1 0 4.50995e-16
c10 net_5 0 5.69479e-16
c11 sink5_A2 0 2.90741e-16
c12 net_6 0 6.11115e-16
c13 sink6_B1 0 4.30214e-16
c14 net_7 0 3.57546e-16
c15 sink7_B1 0 1.88387e-16
c16 net_8 0 4.33887e-16
c17 sink8_A 0 1.77945e-16
r1 driver_Y net_1 4.98784
r2 net_1 sink1_A2 4.86527
r3 net_1 net_2 7.24311
r4 net_2 sink2_A 9.54122
r5 net_2 net_3 6.15051
r6 net_3 sink3_A 7.28267
r7 driver_Y net_4 3.53644
r8 net_4 sink4_A1 9.50341
r9 driver_Y net_5 5.87361
r10 net_5 sink5_A2 6.12653
r11 net_2 net_6 3.81197
r12 net_6 sink6_B1 9.06552
r13 driver_Y net_7 3.56456
r14 net_7 sink7_B1 3.9697
r15 net_2 net_8 5.39326
r16 net_8 sink8_A 3.74967
