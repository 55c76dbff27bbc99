* Case met1/s07_1113813_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.3579e-15
c2 net_1 0 1.10298e-14
c3 sink1_A 0 2.06809e-15
c4 net_2 0 7.3337e-15
c5 sink2_A 0 3.31148e-15
c6 net_3 0 4.13914e-15
c7 sink3_A 0 2.17399e-15
c8 net_4 0 8.5158e-15
c9 sink4_A 0 1.83827e-15
c10 net_5 0 4.51415e-15
c11 sink5_B 0 1.41414e-15
c12 net_6 0 8.02186e-15
c13 sink6_B1 0 2.37284e-15
c14 net_7 0 4.17068e-15
c15 sink7_A 0 1.6459e-15
r1 driver_Y net_1 79.6606
r2 net_1 sink1_A 43.5791
r3 net_1 net_2 43.3467
r4 net_2 sink2_A 69.7799
r5 net_2 net_3 41.4099
r6 net_3 sink3_A 45.8106
r7 driver_Y net_4 75.3859
r8 net_4 sink4_A 38.7363
r9 net_4 net_5 65.3238
r10 net_5 sink5_B 29.7989
r11 net_1 net_6 65.8343
r12 net_6 sink6_B1 50.0007
r13 net_6 net_7 53.2026
r14 net_7 sink7_A 34.6826
