* Case met1/s05_1240517_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.49593e-15
c2 net_1 0 6.60907e-15
c3 sink1_A2 0 1.61858e-15
c4 net_2 0 2.177e-15
c5 sink2_A 0 1.12337e-15
c6 net_3 0 6.65291e-15
c7 sink3_A 0 2.72978e-15
c8 net_4 0 7.73673e-15
c9 sink4_A2 0 3.2376e-15
c10 net_5 0 3.46879e-15
c11 sink5_B 0 1.45187e-15
r1 driver_Y net_1 52.5946
r2 net_1 sink1_A2 34.1068
r3 net_1 net_2 22.2023
r4 net_2 sink2_A 23.6718
r5 net_1 net_3 30.3634
r6 net_3 sink3_A 57.5222
r7 net_3 net_4 52.3053
r8 net_4 sink4_A2 68.2231
r9 net_4 net_5 42.5008
r10 net_5 sink5_B 30.5939
