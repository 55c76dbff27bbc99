* Case met1/s03_2103531_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.90315e-15
c2 net_1 0 4.55571e-14
c3 sink1_A2 0 1.47183e-14
c4 net_2 0 6.58157e-14
c5 sink2_A 0 2.20054e-14
c6 net_3 0 4.3744e-14
c7 sink3_A1 0 2.38694e-14
r1 driver_Y net_1 145.464
r2 net_1 sink1_A2 310.146
r3 net_1 net_2 504.374
r4 net_2 sink2_A 463.701
r5 net_2 net_3 418.801
r6 net_3 sink3_A1 502.978
