* Case thesis018/s05_2273570_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.66346e-15
c2 net_1 0 8.37043e-15
c3 sink1_A 0 1.37768e-15
c4 net_2 0 9.90288e-15
c5 sink2_B 0 2.43408e-15
c6 net_3 0 5.47566e-15
c7 sink3_A 0 2.12677e-15
c8 net_4 0 4.5408e-15
c9 sink4_B 0 2.54528e-15
c10 net_5 0 6.31186e-15
c11 sink5_A 0 3.52572e-15
r1 driver_Y net_1 6.31562
r2 net_1 sink1_A 2.37506
r3 net_1 net_2 5.73952
r4 net_2 sink2_B 4.19623
r5 net_2 net_3 2.33315
r6 net_3 sink3_A 3.66645
r7 net_3 net_4 3.44016
r8 net_4 sink4_B 4.38794
r9 net_2 net_5 4.80317
r10 net_5 sink5_A 6.07815
