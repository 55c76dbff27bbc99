* Case met1/s09_638492: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.12072e-15
c2 net_1 0 5.37172e-15
c3 sink1_A2 0 5.70597e-16
c4 net_2 0 2.6808e-15
c5 sink2_B1 0 1.06217e-15
c6 net_3 0 2.39239e-15
c7 sink3_A 0 3.63212e-16
c8 net_4 0 1.8975e-15
c9 sink4_B 0 8.62181e-16
c10 net_5 0 1.49976e-15
c11 sink5_A1 0 6.53049e-16
c12 net_6 0 1.43786e-15
c13 sink6_B 0 9.75783e-16
c14 net_7 0 2.59497e-15
c15 sink7_A1 0 1.16791e-15
c16 net_8 0 1.31232e-15
c17 sink8_A 0 3.79209e-16
c18 net_9 0 1.80547e-15
c19 sink9_B1 0 1.07064e-15
r1 driver_Y net_1 23.616
r2 net_1 sink1_A2 12.0237
r3 net_1 net_2 22.0285
r4 net_2 sink2_B1 22.3822
r5 net_1 net_3 23.0965
r6 net_3 sink3_A 7.65364
r7 net_2 net_4 12.0794
r8 net_4 sink4_B 18.168
r9 net_1 net_5 17.8421
r10 net_5 sink5_A1 13.7611
r11 net_4 net_6 9.73703
r12 net_6 sink6_B 20.5618
r13 net_1 net_7 14.5869
r14 net_7 sink7_A1 24.6104
r15 net_3 net_8 19.6627
r16 net_8 sink8_A 7.99073
r17 net_7 net_9 15.4844
r18 net_9 sink9_B1 22.5607
