* Case met1/s04_2177461_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.24614e-14
c2 net_1 0 2.62205e-14
c3 sink1_A 0 1.04482e-14
c4 net_2 0 1.47017e-14
c5 sink2_A 0 6.45498e-15
c6 net_3 0 6.62937e-15
c7 sink3_A1 0 3.11047e-15
c8 net_4 0 1.51546e-14
c9 sink4_A2 0 7.11588e-15
r1 driver_Y net_1 88.8116
r2 net_1 sink1_A 220.165
r3 driver_Y net_2 173.776
r4 net_2 sink2_A 136.02
r5 net_1 net_3 74.1509
r6 net_3 sink3_A1 65.5441
r7 net_1 net_4 169.394
r8 net_4 sink4_A2 149.947
