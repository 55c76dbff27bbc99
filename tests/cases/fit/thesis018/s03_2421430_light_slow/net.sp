* Case thesis018/s03_2421430_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.20528e-16
c2 net_1 0 1.64506e-16
c3 sink1_B1 0 8.16516e-17
c4 net_2 0 4.3924e-16
c5 sink2_B 0 1.48577e-16
c6 net_3 0 2.43172e-16
c7 sink3_B1 0 9.01821e-17
r1 driver_Y net_1 0.142836
r2 net_1 sink1_B1 0.140763
r3 driver_Y net_2 0.237343
r4 net_2 sink2_B 0.256139
r5 net_2 net_3 0.263746
r6 net_3 sink3_B1 0.155469
