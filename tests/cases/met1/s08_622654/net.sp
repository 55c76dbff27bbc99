* Case met1/s08_622654: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.34757e-14
c2 net_1 0 3.22972e-14
c3 sink1_A 0 1.19637e-14
c4 net_2 0 2.24071e-14
c5 sink2_A1 0 3.6788e-15
c6 net_3 0 1.96478e-14
c7 sink3_A 0 6.96471e-15
c8 net_4 0 3.12279e-14
c9 sink4_B 0 6.38971e-15
c10 net_5 0 1.57532e-14
c11 sink5_A2 0 5.00228e-15
c12 net_6 0 2.40531e-14
c13 sink6_A 0 1.06935e-14
c14 net_7 0 2.20233e-14
c15 sink7_A2 0 1.40356e-14
c16 net_8 0 1.45894e-14
c17 sink8_B 0 7.42402e-15
r1 driver_Y net_1 146.956
r2 net_1 sink1_A 252.1
r3 driver_Y net_2 226.327
r4 net_2 sink2_A1 77.5202
r5 driver_Y net_3 121.401
r6 net_3 sink3_A 146.761
r7 net_3 net_4 145.858
r8 net_4 sink4_B 134.645
r9 net_4 net_5 226.544
r10 net_5 sink5_A2 105.409
r11 net_1 net_6 281.515
r12 net_6 sink6_A 225.336
r13 net_2 net_7 168.319
r14 net_7 sink7_A2 295.759
r15 net_4 net_8 150.991
r16 net_8 sink8_B 156.44
