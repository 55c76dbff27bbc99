* Case met1/s07_590978: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.21611e-14
c2 net_1 0 2.63171e-14
c3 sink1_B1 0 9.4268e-15
c4 net_2 0 2.42471e-14
c5 sink2_A 0 1.35122e-14
c6 net_3 0 4.70367e-14
c7 sink3_A 0 1.25331e-14
c8 net_4 0 1.50716e-14
c9 sink4_A1 0 9.7762e-15
c10 net_5 0 2.43179e-14
c11 sink5_A 0 1.58613e-14
c12 net_6 0 2.03449e-14
c13 sink6_A 0 8.27516e-15
c14 net_7 0 2.29541e-14
c15 sink7_A 0 9.14539e-15
r1 driver_Y net_1 174.163
r2 net_1 sink1_B1 198.643
r3 driver_Y net_2 114.621
r4 net_2 sink2_A 284.73
r5 net_1 net_3 181.751
r6 net_3 sink3_A 264.099
r7 net_2 net_4 111.586
r8 net_4 sink4_A1 206.005
r9 driver_Y net_5 178.198
r10 net_5 sink5_A 334.231
r11 net_3 net_6 254.335
r12 net_6 sink6_A 174.375
r13 net_3 net_7 290.979
r14 net_7 sink7_A 192.713
