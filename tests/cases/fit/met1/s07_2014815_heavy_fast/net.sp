* Case met1/s07_2014815_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.14123e-15
c2 net_1 0 8.6713e-15
c3 sink1_A 0 1.38463e-15
c4 net_2 0 6.26818e-15
c5 sink2_B1 0 1.95709e-15
c6 net_3 0 2.98986e-15
c7 sink3_A 0 2.34794e-15
c8 net_4 0 3.72776e-15
c9 sink4_A 0 1.35807e-15
c10 net_5 0 2.60274e-15
c11 sink5_A 0 6.44382e-16
c12 net_6 0 4.96598e-15
c13 sink6_A 0 1.9415e-15
c14 net_7 0 3.17782e-15
c15 sink7_A2 0 1.21826e-15
r1 driver_Y net_1 45.1203
r2 net_1 sink1_A 29.1771
r3 net_1 net_2 36.0505
r4 net_2 sink2_B1 41.24
r5 net_2 net_3 13.5266
r6 net_3 sink3_A 49.476
r7 net_1 net_4 49.9343
r8 net_4 sink4_A 28.6175
r9 net_2 net_5 41.2667
r10 net_5 sink5_A 13.5785
r11 net_1 net_6 22.4404
r12 net_6 sink6_A 40.9115
r13 net_6 net_7 41.292
r14 net_7 sink7_A2 25.6713
