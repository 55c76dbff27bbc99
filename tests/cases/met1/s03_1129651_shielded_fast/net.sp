* Case met1/s03_1129651_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.00346e-14
c2 net_1 0 9.61181e-15
c3 sink1_A2 0 3.36503e-15
c4 net_2 0 4.30986e-15
c5 sink2_A 0 1.72941e-15
c6 net_3 0 4.33797e-14
c7 sink3_B 0 1.70114e-14
r1 driver_Y net_1 77.2573
r2 net_1 sink1_A2 70.9084
r3 net_1 net_2 54.3756
r4 net_2 sink2_A 36.4423
r5 driver_Y net_3 555.636
r6 net_3 sink3_B 358.466
