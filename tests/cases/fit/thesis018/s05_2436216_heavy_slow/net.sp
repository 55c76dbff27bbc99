* Case thesis018/s05_2436216_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.41378e-15
c2 net_1 0 4.49811e-15
c3 sink1_A 0 1.60641e-15
c4 net_2 0 8.24574e-15
c5 sink2_A1 0 1.46284e-15
c6 net_3 0 9.09412e-15
c7 sink3_A2 0 2.66969e-15
c8 net_4 0 3.93346e-15
c9 sink4_A 0 1.60539e-15
c10 net_5 0 4.63904e-15
c11 sink5_A2 0 3.43042e-15
r1 driver_Y net_1 2.43728
r2 net_1 sink1_A 2.76937
r3 net_1 net_2 2.54786
r4 net_2 sink2_A1 2.52186
r5 net_2 net_3 7.06192
r6 net_3 sink3_A2 4.60241
r7 net_3 net_4 4.01347
r8 net_4 sink4_A 2.76762
r9 net_2 net_5 2.0836
r10 net_5 sink5_A2 5.91387
