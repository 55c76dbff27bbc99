* Case thesis018/s05_155433: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.78104e-15
c2 net_1 0 7.87755e-15
c3 sink1_A 0 2.0951e-15
c4 net_2 0 3.41118e-15
c5 sink2_A 0 1.52999e-15
c6 net_3 0 4.06219e-15
c7 sink3_A 0 1.4252e-15
c8 net_4 0 1.61553e-15
c9 sink4_B 0 8.45829e-16
c10 net_5 0 2.78888e-15
c11 sink5_A 0 1.50242e-15
r1 driver_Y net_1 3.07042
r2 net_1 sink1_A 3.61185
r3 net_1 net_2 3.24307
r4 net_2 sink2_A 2.63763
r5 net_1 net_3 2.32824
r6 net_3 sink3_A 2.45697
r7 net_1 net_4 1.32692
r8 net_4 sink4_B 1.45817
r9 net_3 net_5 2.2178
r10 net_5 sink5_A 2.59009
