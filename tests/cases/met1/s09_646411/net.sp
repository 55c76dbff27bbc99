* Case met1/s09_646411: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.85903e-15
c2 net_1 0 3.326e-15
c3 sink1_A 0 8.27707e-16
c4 net_2 0 2.06422e-15
c5 sink2_B 0 1.0169e-15
c6 net_3 0 3.18169e-15
c7 sink3_A 0 8.55416e-16
c8 net_4 0 2.75418e-15
c9 sink4_B 0 7.49375e-16
c10 net_5 0 1.46453e-15
c11 sink5_B 0 6.2221e-16
c12 net_6 0 2.00075e-15
c13 sink6_A 0 1.04503e-15
c14 net_7 0 1.51488e-15
c15 sink7_B 0 6.41142e-16
c16 net_8 0 1.45639e-15
c17 sink8_A1 0 4.70903e-16
c18 net_9 0 2.34737e-15
c19 sink9_A1 0 1.42955e-15
r1 driver_Y net_1 31.165
r2 net_1 sink1_A 17.4415
r3 driver_Y net_2 22.0691
r4 net_2 sink2_B 21.4283
r5 driver_Y net_3 11.2675
r6 net_3 sink3_A 18.0254
r7 net_1 net_4 21.4793
r8 net_4 sink4_B 15.7909
r9 driver_Y net_5 17.7494
r10 net_5 sink5_B 13.1113
r11 driver_Y net_6 20.1391
r12 net_6 sink6_A 22.0209
r13 net_3 net_7 18.4115
r14 net_7 sink7_B 13.5102
r15 net_4 net_8 20.7662
r16 net_8 sink8_A1 9.92293
r17 net_3 net_9 19.3405
r18 net_9 sink9_A1 30.1236
