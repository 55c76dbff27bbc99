* Case met1/s03_503869: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.8858e-15
c2 net_1 0 1.99456e-15
c3 sink1_A2 0 9.9715e-16
c4 net_2 0 2.76507e-15
c5 sink2_A 0 1.00282e-15
c6 net_3 0 1.61897e-15
c7 sink3_B 0 7.45125e-16
r1 driver_Y net_1 21.0174
r2 net_1 sink1_A2 21.0121
r3 driver_Y net_2 18.7205
r4 net_2 sink2_A 21.1316
r5 net_2 net_3 18.4139
r6 net_3 sink3_B 15.7014
