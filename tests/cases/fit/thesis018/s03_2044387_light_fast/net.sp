* Case thesis018/s03_2044387_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.11624e-16
c2 net_1 0 1.5762e-15
c3 sink1_A 0 5.34927e-16
c4 net_2 0 2.11797e-15
c5 sink2_A1 0 4.25883e-16
c6 net_3 0 1.99464e-15
c7 sink3_A 0 7.32203e-16
r1 driver_Y net_1 1.05441
r2 net_1 sink1_A 0.922186
r3 net_1 net_2 0.740692
r4 net_2 sink2_A1 0.7342
r5 net_2 net_3 2.17638
r6 net_3 sink3_A 1.26228
