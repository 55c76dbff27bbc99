* Case met1/s05_2221819_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.17935e-15
c2 net_1 0 6.97413e-15
c3 sink1_A 0 2.63235e-15
c4 net_2 0 3.45182e-15
c5 sink2_A 0 2.59627e-15
c6 net_3 0 4.24427e-15
c7 sink3_B 0 2.64098e-15
c8 net_4 0 2.46115e-15
c9 sink4_A 0 1.40476e-15
c10 net_5 0 3.25523e-15
c11 sink5_A1 0 2.01523e-15
r1 driver_Y net_1 39.6777
r2 net_1 sink1_A 55.4692
r3 net_1 net_2 18.0281
r4 net_2 sink2_A 54.709
r5 net_1 net_3 33.7846
r6 net_3 sink3_B 55.6511
r7 driver_Y net_4 22.2605
r8 net_4 sink4_A 29.6012
r9 driver_Y net_5 26.1295
r10 net_5 sink5_A1 42.4651
