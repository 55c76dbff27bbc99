* Case met1/s06_575140: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.21717e-14
c2 net_1 0 3.29938e-14
c3 sink1_B 0 8.75501e-15
c4 net_2 0 2.00413e-14
c5 sink2_A2 0 9.85563e-15
c6 net_3 0 2.38871e-14
c7 sink3_A 0 7.98195e-15
c8 net_4 0 2.74466e-14
c9 sink4_A1 0 5.85224e-15
c10 net_5 0 1.92454e-14
c11 sink5_A 0 1.15884e-14
c12 net_6 0 2.32266e-14
c13 sink6_A 0 1.29416e-14
r1 driver_Y net_1 252.57
r2 net_1 sink1_B 184.487
r3 driver_Y net_2 214.634
r4 net_2 sink2_A2 207.679
r5 net_1 net_3 258.193
r6 net_3 sink3_A 168.197
r7 net_3 net_4 76.9624
r8 net_4 sink4_A1 123.319
r9 net_4 net_5 161.349
r10 net_5 sink5_A 244.192
r11 net_4 net_6 216.727
r12 net_6 sink6_A 272.706
