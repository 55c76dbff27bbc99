* Case met1/s03_1327626_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.38601e-14
c2 net_1 0 7.18596e-14
c3 sink1_B1 0 3.46301e-14
c4 net_2 0 4.69444e-15
c5 sink2_A 0 2.83022e-15
c6 net_3 0 4.75466e-15
c7 sink3_A2 0 3.24941e-15
r1 driver_Y net_1 713.503
r2 net_1 sink1_B1 729.73
r3 net_1 net_2 39.2832
r4 net_2 sink2_A 59.6387
r5 net_1 net_3 31.7188
r6 net_3 sink3_A2 68.472
