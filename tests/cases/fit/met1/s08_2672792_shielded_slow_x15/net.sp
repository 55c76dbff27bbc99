* Case met1/s08_2672792_shielded_slow_x15: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.2351e-14
c2 net_1 0 8.0277e-14
c3 sink1_A 0 2.61055e-14
c4 net_2 0 9.05792e-14
c5 sink2_A2 0 3.37249e-14
c6 net_3 0 3.3794e-14
c7 sink3_A 0 1.97563e-14
c8 net_4 0 1.42192e-13
c9 sink4_A 0 1.2686e-14
c10 net_5 0 5.92109e-14
c11 sink5_A 0 2.51564e-14
c12 net_6 0 7.24936e-14
c13 sink6_A 0 3.3721e-14
c14 net_7 0 2.01921e-13
c15 sink7_A 0 1.35507e-13
c16 net_8 0 6.07305e-14
c17 sink8_B1 0 3.94687e-14
r1 driver_Y net_1 464.687
r2 net_1 sink1_A 550.098
r3 net_1 net_2 381.018
r4 net_2 sink2_A2 710.655
r5 net_1 net_3 295.803
r6 net_3 sink3_A 416.308
r7 driver_Y net_4 1059.9
r8 net_4 sink4_A 267.32
r9 net_4 net_5 269.571
r10 net_5 sink5_A 530.099
r11 net_2 net_6 817.021
r12 net_6 sink6_A 710.574
r13 net_4 net_7 1399.49
r14 net_7 sink7_A 2855.42
r15 net_5 net_8 448.031
r16 net_8 sink8_B1 831.69
