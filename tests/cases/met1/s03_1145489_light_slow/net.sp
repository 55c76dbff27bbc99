* Case met1/s03_1145489_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.61887e-15
c2 net_1 0 2.28161e-15
c3 sink1_A 0 1.05471e-15
c4 net_2 0 2.49436e-15
c5 sink2_B 0 1.4654e-15
c6 net_3 0 3.13541e-15
c7 sink3_A1 0 1.7724e-15
r1 driver_Y net_1 25.8533
r2 net_1 sink1_A 22.225
r3 driver_Y net_2 21.6823
r4 net_2 sink2_B 30.8791
r5 driver_Y net_3 28.7216
r6 net_3 sink3_A1 37.3482
