* Case met1/s04_1224679_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.4169e-14
c2 net_1 0 1.07787e-14
c3 sink1_B 0 3.67873e-15
c4 net_2 0 8.59073e-15
c5 sink2_B1 0 4.15825e-15
c6 net_3 0 1.01234e-14
c7 sink3_A 0 4.025e-15
c8 net_4 0 7.88625e-15
c9 sink4_A2 0 4.42433e-15
r1 driver_Y net_1 149.612
r2 net_1 sink1_B 77.5186
r3 driver_Y net_2 93.4017
r4 net_2 sink2_B1 87.6232
r5 driver_Y net_3 55.557
r6 net_3 sink3_A 84.8154
r7 net_3 net_4 72.9501
r8 net_4 sink4_A2 93.23
