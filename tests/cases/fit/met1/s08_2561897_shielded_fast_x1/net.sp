* Case met1/s08_2561897_shielded_fast_x1: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.12645e-14
c2 net_1 0 2.04635e-14
c3 sink1_A 0 6.88784e-15
c4 net_2 0 1.38131e-14
c5 sink2_A 0 7.01652e-15
c6 net_3 0 8.90877e-15
c7 sink3_A 0 4.37331e-15
c8 net_4 0 1.18323e-14
c9 sink4_A2 0 3.23328e-15
c10 net_5 0 6.99022e-15
c11 sink5_A2 0 2.00242e-15
c12 net_6 0 6.8771e-15
c13 sink6_A 0 2.28783e-15
c14 net_7 0 1.59647e-14
c15 sink7_A 0 6.58117e-15
c16 net_8 0 9.32148e-15
c17 sink8_A 0 3.53232e-15
r1 driver_Y net_1 85.3936
r2 net_1 sink1_A 145.141
r3 driver_Y net_2 46.5131
r4 net_2 sink2_A 147.853
r5 net_1 net_3 95.5717
r6 net_3 sink3_A 92.155
r7 driver_Y net_4 105.46
r8 net_4 sink4_A2 68.1321
r9 net_1 net_5 105.103
r10 net_5 sink5_A2 42.1953
r11 net_2 net_6 96.7056
r12 net_6 sink6_A 48.2094
r13 net_4 net_7 75.7404
r14 net_7 sink7_A 138.679
r15 net_7 net_8 121.99
r16 net_8 sink8_A 74.4334
