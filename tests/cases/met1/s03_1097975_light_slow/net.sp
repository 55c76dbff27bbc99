* Case met1/s03_1097975_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.65721e-16
c2 net_1 0 5.09377e-16
c3 sink1_A 0 2.51562e-16
c4 net_2 0 1.12189e-15
c5 sink2_A1 0 4.00615e-16
c6 net_3 0 6.93307e-16
c7 sink3_A2 0 2.79941e-16
r1 driver_Y net_1 5.43272
r2 net_1 sink1_A 5.30094
r3 driver_Y net_2 6.48823
r4 net_2 sink2_A1 8.44181
r5 net_2 net_3 8.71049
r6 net_3 sink3_A2 5.89895
