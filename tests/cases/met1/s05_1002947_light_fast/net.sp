* Case met1/s05_1002947_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.57028e-15
c2 net_1 0 5.02791e-15
c3 sink1_A 0 1.95851e-15
c4 net_2 0 1.63304e-15
c5 sink2_A 0 8.40561e-16
c6 net_3 0 2.68325e-15
c7 sink3_A1 0 1.7828e-15
c8 net_4 0 2.19868e-15
c9 sink4_A 0 8.4314e-16
c10 net_5 0 2.39911e-15
c11 sink5_A 0 1.43471e-15
r1 driver_Y net_1 17.1402
r2 net_1 sink1_A 41.2701
r3 driver_Y net_2 16.6992
r4 net_2 sink2_A 17.7124
r5 net_1 net_3 18.9745
r6 net_3 sink3_A1 37.5673
r7 net_1 net_4 28.564
r8 net_4 sink4_A 17.7668
r9 driver_Y net_5 20.322
r10 net_5 sink5_A 30.2323
