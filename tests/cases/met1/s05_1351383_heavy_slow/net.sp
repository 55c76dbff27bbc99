* Case met1/s05_1351383_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.96781e-15
c2 net_1 0 3.2605e-15
c3 sink1_B1 0 9.30302e-16
c4 net_2 0 4.47878e-15
c5 sink2_A 0 2.13731e-15
c6 net_3 0 3.18809e-15
c7 sink3_B1 0 9.93946e-16
c8 net_4 0 2.81153e-15
c9 sink4_B 0 1.46943e-15
c10 net_5 0 3.81653e-15
c11 sink5_A1 0 2.37368e-15
r1 driver_Y net_1 30.1663
r2 net_1 sink1_B1 19.6034
r3 net_1 net_2 18.9358
r4 net_2 sink2_A 45.0376
r5 driver_Y net_3 46.2352
r6 net_3 sink3_B1 20.9446
r7 driver_Y net_4 28.2808
r8 net_4 sink4_B 30.9641
r9 net_2 net_5 30.4039
r10 net_5 sink5_A1 50.0184
