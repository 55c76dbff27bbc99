* Case met1/s03_1034623_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.7165e-15
c2 net_1 0 1.37354e-15
c3 sink1_A 0 7.11931e-16
c4 net_2 0 6.08582e-16
c5 sink2_B 0 3.21069e-16
c6 net_3 0 1.07361e-15
c7 sink3_B1 0 3.06232e-16
r1 driver_Y net_1 13.9415
r2 net_1 sink1_A 15.0019
r3 driver_Y net_2 6.05851
r4 net_2 sink2_B 6.76561
r5 driver_Y net_3 16.1704
r6 net_3 sink3_B1 6.45295
