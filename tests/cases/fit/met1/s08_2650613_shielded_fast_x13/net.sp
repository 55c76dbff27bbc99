* Case met1/s08_2650613_shielded_fast_x13: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 9.68111e-14
c2 net_1 0 3.39805e-13
c3 sink1_A1 0 5.46141e-14
c4 net_2 0 1.67654e-13
c5 sink2_A 0 8.09594e-14
c6 net_3 0 3.89725e-14
c7 sink3_A 0 1.77734e-14
c8 net_4 0 8.36711e-14
c9 sink4_A1 0 2.65674e-14
c10 net_5 0 4.87901e-14
c11 sink5_A 0 1.92652e-14
c12 net_6 0 8.28011e-14
c13 sink6_A 0 5.46757e-14
c14 net_7 0 6.96924e-14
c15 sink7_B 0 1.61838e-14
c16 net_8 0 4.59917e-14
c17 sink8_A2 0 1.72649e-14
r1 driver_Y net_1 1417.86
r2 net_1 sink1_A1 1150.84
r3 net_1 net_2 1826.85
r4 net_2 sink2_A 1705.99
r5 net_1 net_3 446.709
r6 net_3 sink3_A 374.524
r7 net_1 net_4 1203.3
r8 net_4 sink4_A1 559.831
r9 driver_Y net_5 622.152
r10 net_5 sink5_A 405.959
r11 net_1 net_6 592.661
r12 net_6 sink6_A 1152.13
r13 net_1 net_7 522.204
r14 net_7 sink7_B 341.026
r15 net_7 net_8 605.336
r16 net_8 sink8_A2 363.808
