* Case met1/s05_535545: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.7396e-15
c2 net_1 0 2.47621e-14
c3 sink1_A 0 5.2254e-15
c4 net_2 0 2.30478e-14
c5 sink2_B 0 8.84298e-15
c6 net_3 0 8.62739e-15
c7 sink3_A2 0 3.03081e-15
c8 net_4 0 2.26979e-14
c9 sink4_A2 0 8.56949e-15
c10 net_5 0 1.48466e-14
c11 sink5_A 0 7.90706e-15
r1 driver_Y net_1 78.8013
r2 net_1 sink1_A 110.11
r3 net_1 net_2 181.393
r4 net_2 sink2_B 186.34
r5 net_2 net_3 117.932
r6 net_3 sink3_A2 63.8655
r7 net_1 net_4 151.485
r8 net_4 sink4_A2 180.577
r9 net_4 net_5 146.23
r10 net_5 sink5_A 166.619
