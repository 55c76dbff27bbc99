* Case met1/s04_2184854_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.94742e-14
c2 net_1 0 2.61089e-14
c3 sink1_A2 0 7.86191e-15
c4 net_2 0 3.16252e-14
c5 sink2_A 0 4.61827e-15
c6 net_3 0 2.80171e-14
c7 sink3_B 0 1.21576e-14
c8 net_4 0 1.97951e-14
c9 sink4_B 0 9.87472e-15
r1 driver_Y net_1 50.3112
r2 net_1 sink1_A2 165.667
r3 driver_Y net_2 360.051
r4 net_2 sink2_A 97.3167
r5 net_1 net_3 334.192
r6 net_3 sink3_B 256.187
r7 net_2 net_4 209.043
r8 net_4 sink4_B 208.081
