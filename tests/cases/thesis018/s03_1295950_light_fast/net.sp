* Case thesis018/s03_1295950_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.94512e-16
c2 net_1 0 1.06869e-15
c3 sink1_A1 0 3.04424e-16
c4 net_2 0 6.82413e-16
c5 sink2_A 0 3.23587e-16
c6 net_3 0 5.88195e-16
c7 sink3_A 0 1.59621e-16
r1 driver_Y net_1 0.578707
r2 net_1 sink1_A1 0.524811
r3 driver_Y net_2 0.618597
r4 net_2 sink2_A 0.557848
r5 net_1 net_3 0.738841
r6 net_3 sink3_A 0.275178
