* Case thesis018/s03_2199640_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.82876e-15
c2 net_1 0 2.20227e-15
c3 sink1_A2 0 1.26961e-15
c4 net_2 0 2.30978e-15
c5 sink2_A1 0 4.12936e-16
c6 net_3 0 1.58296e-15
c7 sink3_A 0 5.82213e-16
r1 driver_Y net_1 1.60786
r2 net_1 sink1_A2 2.18875
r3 driver_Y net_2 1.54483
r4 net_2 sink2_A1 0.711881
r5 net_2 net_3 1.72523
r6 net_3 sink3_A 1.00371
