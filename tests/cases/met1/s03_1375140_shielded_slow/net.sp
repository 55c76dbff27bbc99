* Case met1/s03_1375140_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.96079e-14
c2 net_1 0 3.71869e-14
c3 sink1_A2 0 1.78201e-14
c4 net_2 0 4.40595e-16
c5 sink2_A 0 2.54821e-16
c6 net_3 0 7.80607e-16
c7 sink3_A 0 3.53718e-16
r1 driver_Y net_1 404.185
r2 net_1 sink1_A2 375.508
r3 net_1 net_2 3.91466
r4 net_2 sink2_A 5.36961
r5 driver_Y net_3 8.99546
r6 net_3 sink3_A 7.45359
