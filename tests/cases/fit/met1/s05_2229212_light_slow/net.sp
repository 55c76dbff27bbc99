* Case met1/s05_2229212_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.04369e-15
c2 net_1 0 2.24913e-14
c3 sink1_B 0 3.61847e-15
c4 net_2 0 4.1211e-15
c5 sink2_A 0 1.48048e-15
c6 net_3 0 7.32685e-15
c7 sink3_A 0 4.91588e-15
c8 net_4 0 7.87613e-15
c9 sink4_A 0 3.43639e-15
c10 net_5 0 9.58298e-15
c11 sink5_A 0 5.24513e-15
r1 driver_Y net_1 106.281
r2 net_1 sink1_B 76.2488
r3 net_1 net_2 55.6435
r4 net_2 sink2_A 31.1969
r5 net_1 net_3 50.8042
r6 net_3 sink3_A 103.588
r7 net_1 net_4 93.5547
r8 net_4 sink4_A 72.4121
r9 net_1 net_5 91.4076
r10 net_5 sink5_A 110.526
