* Case thesis018/s03_979190_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.56681e-16
c2 net_1 0 9.13086e-16
c3 sink1_A 0 2.83968e-16
c4 net_2 0 3.54247e-16
c5 sink2_A 0 1.69561e-16
c6 net_3 0 5.21504e-16
c7 sink3_B 0 2.33753e-16
r1 driver_Y net_1 0.27011
r2 net_1 sink1_A 0.489546
r3 net_1 net_2 0.31839
r4 net_2 sink2_A 0.292314
r5 net_1 net_3 0.496068
r6 net_3 sink3_B 0.402978
