* Case thesis018/s05_2428823_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.59967e-15
c2 net_1 0 5.26561e-15
c3 sink1_A 0 1.30112e-15
c4 net_2 0 5.20551e-15
c5 sink2_B 0 5.46901e-16
c6 net_3 0 1.90888e-15
c7 sink3_B1 0 1.29324e-15
c8 net_4 0 3.52329e-15
c9 sink4_A 0 1.9146e-15
c10 net_5 0 2.34641e-15
c11 sink5_A 0 1.04567e-15
r1 driver_Y net_1 2.75776
r2 net_1 sink1_A 2.24307
r3 net_1 net_2 3.01549
r4 net_2 sink2_B 0.94283
r5 net_1 net_3 1.06133
r6 net_3 sink3_B1 2.22948
r7 net_2 net_4 2.77331
r8 net_4 sink4_A 3.30067
r9 net_2 net_5 2.2424
r10 net_5 sink5_A 1.80269
