* Case met1/s04_519707: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.0457e-14
c2 net_1 0 1.78996e-14
c3 sink1_A 0 4.70516e-15
c4 net_2 0 1.55369e-14
c5 sink2_A 0 8.23316e-15
c6 net_3 0 1.00655e-14
c7 sink3_A1 0 7.58734e-15
c8 net_4 0 1.23406e-14
c9 sink4_A2 0 4.77757e-15
r1 driver_Y net_1 118.666
r2 net_1 sink1_A 99.1477
r3 driver_Y net_2 101.687
r4 net_2 sink2_A 173.49
r5 net_2 net_3 52.2195
r6 net_3 sink3_A1 159.881
r7 net_1 net_4 159.369
r8 net_4 sink4_A2 100.673
