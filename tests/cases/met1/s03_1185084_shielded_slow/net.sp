* Case met1/s03_1185084_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.82614e-15
c2 net_1 0 2.01058e-14
c3 sink1_A 0 4.19345e-15
c4 net_2 0 1.69996e-14
c5 sink2_A1 0 5.09302e-15
c6 net_3 0 1.01715e-14
c7 sink3_B1 0 5.35109e-15
r1 driver_Y net_1 185.985
r2 net_1 sink1_A 88.365
r3 net_1 net_2 149.321
r4 net_2 sink2_A1 107.321
r5 net_2 net_3 101.576
r6 net_3 sink3_B1 112.759
