* Case met1/s03_1177165_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.09336e-14
c2 net_1 0 2.14927e-14
c3 sink1_A1 0 9.88967e-15
c4 net_2 0 3.88291e-14
c5 sink2_A 0 1.85219e-14
c6 net_3 0 1.7894e-14
c7 sink3_A2 0 6.9173e-15
r1 driver_Y net_1 244.5
r2 net_1 sink1_A1 208.396
r3 driver_Y net_2 196.615
r4 net_2 sink2_A 390.295
r5 net_2 net_3 231.303
r6 net_3 sink3_A2 145.762
