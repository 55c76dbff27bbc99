* Case met1/s04_1193003_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.15022e-17
c2 net_1 0 3.50747e-16
c3 sink1_B1 0 6.8172e-17
c4 net_2 0 1.44709e-16
c5 sink2_A 0 8.23022e-17
c6 net_3 0 1.87265e-16
c7 sink3_B1 0 9.42277e-17
c8 net_4 0 1.6149e-16
c9 sink4_B1 0 9.58621e-17
r1 driver_Y net_1 1.29598
r2 net_1 sink1_B1 1.43653
r3 net_1 net_2 1.31504
r4 net_2 sink2_A 1.73428
r5 net_1 net_3 1.9605
r6 net_3 sink3_B1 1.98558
r7 net_1 net_4 1.38292
r8 net_4 sink4_B1 2.02002
