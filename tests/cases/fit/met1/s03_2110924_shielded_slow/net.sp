* Case met1/s03_2110924_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.75232e-15
c2 net_1 0 5.57381e-14
c3 sink1_A 0 4.24569e-14
c4 net_2 0 6.03579e-14
c5 sink2_A 0 7.28601e-15
c6 net_3 0 6.18734e-14
c7 sink3_B 0 1.83304e-14
r1 driver_Y net_1 79.0693
r2 net_1 sink1_A 894.657
r3 net_1 net_2 200.795
r4 net_2 sink2_A 153.532
r5 net_2 net_3 917.543
r6 net_3 sink3_B 386.261
