* Case thesis018/s03_2347500_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.58482e-16
c2 net_1 0 3.22925e-16
c3 sink1_B1 0 1.8027e-16
c4 net_2 0 4.6727e-16
c5 sink2_A 0 2.3228e-16
c6 net_3 0 2.2092e-16
c7 sink3_A 0 1.01758e-16
r1 driver_Y net_1 0.245929
r2 net_1 sink1_B1 0.310777
r3 driver_Y net_2 0.199682
r4 net_2 sink2_A 0.400439
r5 net_2 net_3 0.205429
r6 net_3 sink3_A 0.175426
