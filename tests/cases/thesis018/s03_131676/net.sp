* Case thesis018/s03_131676: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.6015e-15
c2 net_1 0 1.19488e-14
c3 sink1_A 0 5.1893e-15
c4 net_2 0 6.1261e-15
c5 sink2_A 0 3.3814e-15
c6 net_3 0 1.07704e-14
c7 sink3_A 0 5.86767e-15
r1 driver_Y net_1 3.20102
r2 net_1 sink1_A 8.94609
r3 driver_Y net_2 4.73173
r4 net_2 sink2_A 5.82936
r5 net_1 net_3 8.45204
r6 net_3 sink3_A 10.1156
