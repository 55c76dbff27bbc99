* Case met1/s05_2251391_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.03295e-14
c2 net_1 0 2.04354e-14
c3 sink1_B1 0 4.93484e-15
c4 net_2 0 7.06578e-15
c5 sink2_A 0 4.27565e-15
c6 net_3 0 1.44804e-14
c7 sink3_A2 0 7.03696e-15
c8 net_4 0 5.3899e-15
c9 sink4_A 0 1.539e-15
c10 net_5 0 1.27257e-14
c11 sink5_A1 0 9.05055e-15
r1 driver_Y net_1 190.391
r2 net_1 sink1_B1 103.988
r3 net_1 net_2 58.794
r4 net_2 sink2_A 90.097
r5 driver_Y net_3 156.849
r6 net_3 sink3_A2 148.284
r7 driver_Y net_4 81.1466
r8 net_4 sink4_A 32.4301
r9 net_1 net_5 77.4443
r10 net_5 sink5_A1 190.714
