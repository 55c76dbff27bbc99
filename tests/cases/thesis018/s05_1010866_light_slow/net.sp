* Case thesis018/s05_1010866_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.62932e-15
c2 net_1 0 6.59489e-15
c3 sink1_A 0 1.98711e-15
c4 net_2 0 3.83849e-15
c5 sink2_A1 0 2.24073e-15
c6 net_3 0 2.89662e-15
c7 sink3_A2 0 2.09873e-15
c8 net_4 0 3.7081e-15
c9 sink4_A 0 1.59092e-15
c10 net_5 0 2.25398e-15
c11 sink5_A 0 9.58199e-16
r1 driver_Y net_1 2.95527
r2 net_1 sink1_A 3.42567
r3 net_1 net_2 2.75445
r4 net_2 sink2_A1 3.86291
r5 driver_Y net_3 1.37552
r6 net_3 sink3_A2 3.61811
r7 driver_Y net_4 3.64991
r8 net_4 sink4_A 2.74266
r9 net_1 net_5 2.23385
r10 net_5 sink5_A 1.65189
