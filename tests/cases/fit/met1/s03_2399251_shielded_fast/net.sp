* Case met1/s03_2399251_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.07066e-14
c2 net_1 0 2.3344e-14
c3 sink1_A 0 4.23715e-17
c4 net_2 0 2.16718e-14
c5 sink2_A2 0 4.23715e-17
c6 net_3 0 1.49561e-14
c7 sink3_A2 0 5.92173e-15
r1 driver_Y net_1 225.61
r2 net_1 sink1_A 0.892857
r3 net_1 net_2 265.405
r4 net_2 sink2_A2 0.892857
r5 net_2 net_3 190.373
r6 net_3 sink3_A2 124.783
