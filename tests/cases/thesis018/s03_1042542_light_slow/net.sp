* Case thesis018/s03_1042542_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.29057e-16
c2 net_1 0 9.59936e-16
c3 sink1_A1 0 5.07045e-16
c4 net_2 0 9.70996e-16
c5 sink2_A 0 4.00396e-16
c6 net_3 0 9.89053e-16
c7 sink3_A 0 6.42288e-16
r1 driver_Y net_1 0.394882
r2 net_1 sink1_A1 0.87412
r3 net_1 net_2 0.385879
r4 net_2 sink2_A 0.690263
r5 net_2 net_3 0.597806
r6 net_3 sink3_A 1.10727
