* Case met1/s03_2325321_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.60398e-14
c2 net_1 0 4.57444e-14
c3 sink1_B 0 2.70255e-15
c4 net_2 0 5.72819e-14
c5 sink2_B1 0 3.41143e-14
c6 net_3 0 8.30981e-15
c7 sink3_A2 0 4.47548e-15
r1 driver_Y net_1 337.993
r2 net_1 sink1_B 56.9484
r3 net_1 net_2 488.192
r4 net_2 sink2_B1 718.86
r5 net_1 net_3 80.7973
r6 net_3 sink3_A2 94.308
