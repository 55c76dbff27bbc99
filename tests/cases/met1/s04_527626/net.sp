* Case met1/s04_527626: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.28326e-14
c2 net_1 0 9.53648e-15
c3 sink1_A1 0 2.64821e-15
c4 net_2 0 1.98461e-14
c5 sink2_A 0 5.10185e-15
c6 net_3 0 1.26022e-14
c7 sink3_A1 0 6.02364e-15
c8 net_4 0 7.91349e-15
c9 sink4_A2 0 5.69207e-15
r1 driver_Y net_1 145.15
r2 net_1 sink1_A1 55.8035
r3 driver_Y net_2 125.259
r4 net_2 sink2_A 107.507
r5 net_2 net_3 138.623
r6 net_3 sink3_A1 126.931
r7 net_2 net_4 46.8099
r8 net_4 sink4_A2 119.944
