* Case thesis018/s03_2340107_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.92559e-15
c2 net_1 0 2.48627e-15
c3 sink1_B1 0 8.52045e-16
c4 net_2 0 2.14784e-15
c5 sink2_A2 0 1.01804e-15
c6 net_3 0 1.45869e-15
c7 sink3_A2 0 6.20253e-16
r1 driver_Y net_1 1.37189
r2 net_1 sink1_B1 1.46888
r3 driver_Y net_2 1.94773
r4 net_2 sink2_A2 1.75504
r5 net_1 net_3 1.44543
r6 net_3 sink3_A2 1.06928
