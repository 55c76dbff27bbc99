* Case met1/s05_2391858_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.18126e-15
c2 net_1 0 7.42781e-15
c3 sink1_A1 0 2.38212e-15
c4 net_2 0 8.9721e-15
c5 sink2_B 0 2.55107e-15
c6 net_3 0 4.33728e-15
c7 sink3_B1 0 3.37992e-15
c8 net_4 0 4.18434e-15
c9 sink4_B 0 1.25748e-15
c10 net_5 0 4.29205e-15
c11 sink5_A 0 2.96444e-15
r1 driver_Y net_1 24.8917
r2 net_1 sink1_A1 50.1963
r3 net_1 net_2 53.4562
r4 net_2 sink2_B 53.7564
r5 net_2 net_3 20.1735
r6 net_3 sink3_B1 71.2221
r7 net_2 net_4 61.675
r8 net_4 sink4_B 26.4978
r9 net_1 net_5 27.9755
r10 net_5 sink5_A 62.467
