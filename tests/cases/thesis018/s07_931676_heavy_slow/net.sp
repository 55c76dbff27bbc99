* Case thesis018/s07_931676_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.24383e-15
c2 net_1 0 5.17135e-15
c3 sink1_B 0 9.95377e-16
c4 net_2 0 3.82243e-15
c5 sink2_A 0 1.15598e-15
c6 net_3 0 3.51773e-15
c7 sink3_A 0 1.75095e-15
c8 net_4 0 2.54887e-15
c9 sink4_A 0 1.23043e-15
c10 net_5 0 4.90896e-15
c11 sink5_A 0 2.16859e-15
c12 net_6 0 4.80593e-15
c13 sink6_A 0 1.66398e-15
c14 net_7 0 3.08455e-15
c15 sink7_B1 0 1.39699e-15
r1 driver_Y net_1 3.37523
r2 net_1 sink1_B 1.71598
r3 net_1 net_2 1.551
r4 net_2 sink2_A 1.99284
r5 net_2 net_3 3.04583
r6 net_3 sink3_A 3.01855
r7 net_1 net_4 2.27293
r8 net_4 sink4_A 2.12119
r9 driver_Y net_5 2.21696
r10 net_5 sink5_A 3.73854
r11 net_5 net_6 2.5073
r12 net_6 sink6_A 2.86862
r13 net_6 net_7 2.90926
r14 net_7 sink7_B1 2.40835
