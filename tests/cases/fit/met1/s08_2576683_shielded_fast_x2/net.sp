* Case met1/s08_2576683_shielded_fast_x2: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.86248e-14
c2 net_1 0 5.54204e-14
c3 sink1_A 0 1.01418e-14
c4 net_2 0 3.30711e-14
c5 sink2_A 0 1.5542e-14
c6 net_3 0 4.07041e-14
c7 sink3_B1 0 2.11139e-14
c8 net_4 0 3.31323e-14
c9 sink4_A 0 1.29867e-14
c10 net_5 0 3.27695e-14
c11 sink5_A 0 2.06861e-14
c12 net_6 0 3.93416e-14
c13 sink6_A 0 1.85056e-14
c14 net_7 0 2.75664e-14
c15 sink7_A 0 1.82564e-14
c16 net_8 0 1.44414e-14
c17 sink8_A 0 5.83944e-15
r1 driver_Y net_1 333.426
r2 net_1 sink1_A 213.709
r3 driver_Y net_2 111.578
r4 net_2 sink2_A 327.503
r5 driver_Y net_3 158.183
r6 net_3 sink3_B1 444.914
r7 net_1 net_4 424.51
r8 net_4 sink4_A 273.658
r9 net_3 net_5 254.625
r10 net_5 sink5_A 435.899
r11 net_2 net_6 257.798
r12 net_6 sink6_A 389.952
r13 net_1 net_7 196.181
r14 net_7 sink7_A 384.701
r15 net_6 net_8 181.261
r16 net_8 sink8_A 123.049
