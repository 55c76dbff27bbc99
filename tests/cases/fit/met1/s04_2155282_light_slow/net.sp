* Case met1/s04_2155282_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.45881e-15
c2 net_1 0 6.68429e-15
c3 sink1_A 0 2.86338e-15
c4 net_2 0 5.17365e-15
c5 sink2_A 0 2.57961e-15
c6 net_3 0 6.28e-15
c7 sink3_A 0 1.6602e-15
c8 net_4 0 4.26405e-15
c9 sink4_B 0 2.87619e-15
r1 driver_Y net_1 25.8529
r2 net_1 sink1_A 60.3375
r3 net_1 net_2 54.6619
r4 net_2 sink2_A 54.3578
r5 driver_Y net_3 68.1038
r6 net_3 sink3_A 34.9839
r7 net_3 net_4 29.2453
r8 net_4 sink4_B 60.6073
