* Case thesis018/s05_2266177_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.18915e-15
c2 net_1 0 4.3483e-15
c3 sink1_B1 0 1.14625e-15
c4 net_2 0 4.17219e-15
c5 sink2_A 0 9.83735e-16
c6 net_3 0 1.91645e-15
c7 sink3_A 0 1.0575e-15
c8 net_4 0 2.32719e-15
c9 sink4_A2 0 9.14798e-16
c10 net_5 0 1.77255e-15
c11 sink5_A 0 1.15043e-15
r1 driver_Y net_1 2.05003
r2 net_1 sink1_B1 1.97608
r3 net_1 net_2 1.98935
r4 net_2 sink2_A 1.69591
r5 net_1 net_3 1.48079
r6 net_3 sink3_A 1.82308
r7 net_2 net_4 2.43489
r8 net_4 sink4_A2 1.57707
r9 net_2 net_5 1.0725
r10 net_5 sink5_A 1.98329
