* Case met1/s03_1137570_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.09281e-14
c2 net_1 0 2.63686e-14
c3 sink1_A 0 6.64471e-16
c4 net_2 0 3.08762e-14
c5 sink2_B1 0 1.56688e-14
c6 net_3 0 8.27289e-16
c7 sink3_B 0 3.95935e-16
r1 driver_Y net_1 221.188
r2 net_1 sink1_A 14.0018
r3 net_1 net_2 320.453
r4 net_2 sink2_B1 330.175
r5 driver_Y net_3 9.08955
r6 net_3 sink3_B 8.34319
