* Case met1/s05_551383: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.4093e-16
c2 net_1 0 1.02715e-15
c3 sink1_A1 0 2.55517e-16
c4 net_2 0 6.97889e-16
c5 sink2_B1 0 2.48652e-16
c6 net_3 0 5.49212e-16
c7 sink3_A2 0 2.53785e-16
c8 net_4 0 5.32897e-16
c9 sink4_A2 0 2.80035e-16
c10 net_5 0 5.55266e-16
c11 sink5_A 0 2.9417e-16
r1 driver_Y net_1 6.07022
r2 net_1 sink1_A1 5.3843
r3 net_1 net_2 3.96451
r4 net_2 sink2_B1 5.23963
r5 net_1 net_3 6.22529
r6 net_3 sink3_A2 5.34778
r7 driver_Y net_4 5.32833
r8 net_4 sink4_A2 5.90094
r9 net_2 net_5 5.50185
r10 net_5 sink5_A 6.19879
