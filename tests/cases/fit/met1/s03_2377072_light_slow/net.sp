* Case met1/s03_2377072_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.91288e-16
c2 net_1 0 2.59412e-16
c3 sink1_A2 0 7.11817e-17
c4 net_2 0 1.99149e-16
c5 sink2_A 0 1.00866e-16
c6 net_3 0 1.94622e-16
c7 sink3_B 0 9.93971e-17
r1 driver_Y net_1 1.9598
r2 net_1 sink1_A2 1.49995
r3 driver_Y net_2 2.07104
r4 net_2 sink2_A 2.12545
r5 net_1 net_3 2.0066
r6 net_3 sink3_B 2.09451
