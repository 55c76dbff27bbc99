* Case met1/s03_2029601_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.82119e-14
c2 net_1 0 2.68e-14
c3 sink1_A 0 4.40944e-16
c4 net_2 0 8.47176e-16
c5 sink2_A 0 5.85583e-16
c6 net_3 0 2.47413e-14
c7 sink3_A1 0 1.68557e-14
r1 driver_Y net_1 383.763
r2 net_1 sink1_A 9.29163
r3 net_1 net_2 5.5123
r4 net_2 sink2_A 12.3395
r5 net_1 net_3 166.166
r6 net_3 sink3_A1 355.186
