* Case met1/s03_939595_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.8113e-16
c2 net_1 0 6.08357e-16
c3 sink1_A 0 2.24937e-16
c4 net_2 0 5.47632e-16
c5 sink2_B1 0 1.01764e-16
c6 net_3 0 4.70272e-16
c7 sink3_A 0 2.26693e-16
r1 driver_Y net_1 3.8168
r2 net_1 sink1_A 4.7399
r3 net_1 net_2 4.26267
r4 net_2 sink2_B1 2.14438
r5 net_2 net_3 5.13271
r6 net_3 sink3_A 4.77691
