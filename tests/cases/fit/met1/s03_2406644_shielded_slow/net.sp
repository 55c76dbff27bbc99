* Case met1/s03_2406644_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.66461e-14
c2 net_1 0 3.78872e-14
c3 sink1_B 0 1.07433e-14
c4 net_2 0 1.18414e-15
c5 sink2_A 0 2.61429e-16
c6 net_3 0 8.49044e-16
c7 sink3_B 0 4.24163e-16
r1 driver_Y net_1 561.49
r2 net_1 sink1_B 226.383
r3 net_1 net_2 10.4903
r4 net_2 sink2_A 5.50886
r5 net_2 net_3 8.95314
r6 net_3 sink3_B 8.93801
