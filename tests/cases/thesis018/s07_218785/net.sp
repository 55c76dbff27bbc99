* Case thesis018/s07_218785: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.50204e-15
c2 net_1 0 5.2419e-15
c3 sink1_A 0 6.95783e-16
c4 net_2 0 8.24981e-15
c5 sink2_A 0 1.4624e-15
c6 net_3 0 2.40356e-15
c7 sink3_A1 0 1.43203e-15
c8 net_4 0 2.29763e-15
c9 sink4_A 0 7.48573e-16
c10 net_5 0 3.02366e-15
c11 sink5_B1 0 1.60711e-15
c12 net_6 0 3.34462e-15
c13 sink6_B 0 2.11518e-15
c14 net_7 0 2.77627e-15
c15 sink7_A 0 1.35302e-15
r1 driver_Y net_1 2.58943
r2 net_1 sink1_A 1.1995
r3 net_1 net_2 2.79425
r4 net_2 sink2_A 2.52111
r5 net_2 net_3 1.67488
r6 net_3 sink3_A1 2.46874
r7 net_2 net_4 2.6705
r8 net_4 sink4_A 1.2905
r9 net_2 net_5 2.44205
r10 net_5 sink5_B1 2.77058
r11 net_2 net_6 2.11948
r12 net_6 sink6_B 3.64647
r13 net_1 net_7 2.4536
r14 net_7 sink7_A 2.33254
