* Case met1/s08_2495360_shielded_slow_x5: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.11153e-14
c2 net_1 0 9.51934e-14
c3 sink1_A 0 7.05664e-15
c4 net_2 0 1.3588e-13
c5 sink2_A 0 4.44323e-15
c6 net_3 0 8.4881e-14
c7 sink3_A 0 1.96793e-14
c8 net_4 0 1.95855e-14
c9 sink4_A 0 1.19956e-14
c10 net_5 0 2.20377e-14
c11 sink5_B1 0 5.03961e-15
c12 net_6 0 1.6141e-14
c13 sink6_A 0 1.17014e-14
c14 net_7 0 1.2279e-14
c15 sink7_A2 0 7.54724e-15
c16 net_8 0 1.2849e-14
c17 sink8_A 0 3.48365e-15
r1 driver_Y net_1 494.828
r2 net_1 sink1_A 148.698
r3 net_1 net_2 1362.4
r4 net_2 sink2_A 93.6283
r5 net_2 net_3 1307.55
r6 net_3 sink3_A 414.685
r7 net_3 net_4 66.3841
r8 net_4 sink4_A 252.773
r9 driver_Y net_5 160.837
r10 net_5 sink5_B1 106.195
r11 net_4 net_6 93.5517
r12 net_6 sink6_A 246.573
r13 net_2 net_7 99.7092
r14 net_7 sink7_A2 159.036
r15 net_5 net_8 197.348
r16 net_8 sink8_A 73.408
