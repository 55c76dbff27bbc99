* Case thesis018/s03_947514_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.71477e-15
c2 net_1 0 1.72791e-15
c3 sink1_B1 0 7.68137e-16
c4 net_2 0 1.81163e-15
c5 sink2_B 0 5.2273e-16
c6 net_3 0 1.2669e-15
c7 sink3_A 0 7.32986e-16
r1 driver_Y net_1 1.6546
r2 net_1 sink1_B1 1.32423
r3 driver_Y net_2 1.30157
r4 net_2 sink2_B 0.901159
r5 net_2 net_3 0.920438
r6 net_3 sink3_A 1.26363
