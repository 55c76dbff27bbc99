* Case thesis018/s05_1090056_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.6869e-15
c2 net_1 0 6.21214e-15
c3 sink1_A 0 1.99518e-15
c4 net_2 0 5.92078e-15
c5 sink2_A 0 2.75e-15
c6 net_3 0 3.52966e-15
c7 sink3_A 0 1.81075e-15
c8 net_4 0 5.52582e-15
c9 sink4_A 0 2.54445e-15
c10 net_5 0 3.39553e-15
c11 sink5_A1 0 2.39611e-15
r1 driver_Y net_1 4.30653
r2 net_1 sink1_A 3.43958
r3 driver_Y net_2 2.0495
r4 net_2 sink2_A 4.74085
r5 net_1 net_3 2.96331
r6 net_3 sink3_A 3.12164
r7 net_2 net_4 3.41678
r8 net_4 sink4_A 4.38651
r9 net_4 net_5 1.72295
r10 net_5 sink5_A1 4.13077
