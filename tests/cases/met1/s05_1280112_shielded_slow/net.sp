* Case met1/s05_1280112_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.49283e-13
c2 net_1 0 4.93221e-14
c3 sink1_A 0 1.66589e-15
c4 net_2 0 2.12678e-13
c5 sink2_A 0 5.62619e-14
c6 net_3 0 9.84641e-14
c7 sink3_A 0 5.41957e-14
c8 net_4 0 1.35954e-13
c9 sink4_A1 0 5.48034e-14
c10 net_5 0 1.52699e-13
c11 sink5_A 0 8.20704e-14
r1 driver_Y net_1 71.3874
r2 net_1 sink1_A 35.1039
r3 driver_Y net_2 1586.01
r4 net_2 sink2_A 1185.56
r5 net_1 net_3 932.83
r6 net_3 sink3_A 1142.02
r7 net_2 net_4 1710.01
r8 net_4 sink4_A1 1154.82
r9 driver_Y net_5 1488.3
r10 net_5 sink5_A 1729.4
