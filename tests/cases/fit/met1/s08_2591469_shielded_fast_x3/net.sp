* Case met1/s08_2591469_shielded_fast_x3: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.09061e-14
c2 net_1 0 7.09737e-14
c3 sink1_A 0 3.22221e-14
c4 net_2 0 9.12994e-14
c5 sink2_A1 0 1.84968e-14
c6 net_3 0 8.69496e-14
c7 sink3_B 0 2.334e-14
c8 net_4 0 6.87603e-14
c9 sink4_A2 0 1.77013e-14
c10 net_5 0 7.34278e-14
c11 sink5_B1 0 3.68715e-14
c12 net_6 0 6.28016e-14
c13 sink6_B 0 3.57969e-14
c14 net_7 0 5.15385e-14
c15 sink7_A2 0 3.2407e-14
c16 net_8 0 7.9841e-14
c17 sink8_B 0 4.025e-14
r1 driver_Y net_1 816.579
r2 net_1 sink1_A 678.987
r3 driver_Y net_2 521.108
r4 net_2 sink2_A1 389.767
r5 net_2 net_3 771.342
r6 net_3 sink3_B 491.824
r7 net_2 net_4 241.654
r8 net_4 sink4_A2 373.004
r9 driver_Y net_5 367.177
r10 net_5 sink5_B1 776.961
r11 net_3 net_6 569.047
r12 net_6 sink6_B 754.316
r13 net_5 net_7 403.141
r14 net_7 sink7_A2 682.884
r15 net_4 net_8 834.267
r16 net_8 sink8_B 848.153
