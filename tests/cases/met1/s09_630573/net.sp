* Case met1/s09_630573: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.20197e-16
c2 net_1 0 5.13262e-16
c3 sink1_A 0 8.74406e-17
c4 net_2 0 5.34576e-16
c5 sink2_A 0 8.04911e-17
c6 net_3 0 5.69037e-16
c7 sink3_A 0 1.36861e-16
c8 net_4 0 3.25612e-16
c9 sink4_B 0 1.57683e-16
c10 net_5 0 2.69641e-16
c11 sink5_A1 0 1.23553e-16
c12 net_6 0 4.15343e-16
c13 sink6_A 0 1.56142e-16
c14 net_7 0 2.46518e-16
c15 sink7_A1 0 1.3675e-16
c16 net_8 0 2.29671e-16
c17 sink8_B1 0 7.75153e-17
c18 net_9 0 2.57762e-16
c19 sink9_A 0 1.42655e-16
r1 driver_Y net_1 3.14285
r2 net_1 sink1_A 1.84256
r3 driver_Y net_2 3.60437
r4 net_2 sink2_A 1.69612
r5 net_1 net_3 2.75172
r6 net_3 sink3_A 2.88394
r7 net_2 net_4 3.53862
r8 net_4 sink4_B 3.32272
r9 net_1 net_5 3.07839
r10 net_5 sink5_A1 2.60353
r11 net_3 net_6 3.14889
r12 net_6 sink6_A 3.29024
r13 net_6 net_7 2.31304
r14 net_7 sink7_A1 2.88161
r15 net_3 net_8 3.20625
r16 net_8 sink8_B1 1.63341
r17 net_2 net_9 2.42554
r18 net_9 sink9_A 3.00605
