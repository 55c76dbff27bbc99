* Case met1/s08_2598862_shielded_slow_x3: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.50187e-14
c2 net_1 0 2.27918e-14
c3 sink1_B 0 1.38551e-14
c4 net_2 0 5.7025e-14
c5 sink2_B1 0 2.71215e-14
c6 net_3 0 9.41157e-15
c7 sink3_A 0 4.91948e-15
c8 net_4 0 5.20224e-14
c9 sink4_A 0 6.53986e-15
c10 net_5 0 1.11509e-14
c11 sink5_A1 0 6.09943e-15
c12 net_6 0 2.78253e-14
c13 sink6_A 0 1.18117e-14
c14 net_7 0 1.79509e-14
c15 sink7_A1 0 1.09348e-14
c16 net_8 0 1.91872e-14
c17 sink8_B 0 1.34722e-14
r1 driver_Y net_1 188.316
r2 net_1 sink1_B 291.956
r3 driver_Y net_2 523.686
r4 net_2 sink2_B1 571.507
r5 driver_Y net_3 94.658
r6 net_3 sink3_A 103.664
r7 driver_Y net_4 352.701
r8 net_4 sink4_A 137.809
r9 net_2 net_5 106.445
r10 net_5 sink5_A1 128.528
r11 net_4 net_6 337.44
r12 net_6 sink6_A 248.897
r13 net_4 net_7 147.845
r14 net_7 sink7_A1 230.419
r15 net_4 net_8 120.428
r16 net_8 sink8_B 283.888
