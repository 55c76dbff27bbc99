* Case met1/s08_2643220_shielded_slow_x10: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.31989e-13
c2 net_1 0 2.33716e-14
c3 sink1_A 0 8.54164e-15
c4 net_2 0 1.51421e-14
c5 sink2_A 0 5.6069e-15
c6 net_3 0 1.83121e-13
c7 sink3_A 0 6.57901e-14
c8 net_4 0 1.89136e-14
c9 sink4_A 0 8.10128e-15
c10 net_5 0 1.42298e-14
c11 sink5_A 0 8.06986e-15
c12 net_6 0 1.18917e-14
c13 sink6_A 0 2.70838e-15
c14 net_7 0 1.06676e-14
c15 sink7_A2 0 3.49626e-15
c16 net_8 0 6.58768e-15
c17 sink8_A2 0 3.88829e-15
r1 driver_Y net_1 209.607
r2 net_1 sink1_A 179.99
r3 net_1 net_2 102.891
r4 net_2 sink2_A 118.149
r5 driver_Y net_3 2378.17
r6 net_3 sink3_A 1386.34
r7 net_2 net_4 98.0355
r8 net_4 sink4_A 170.711
r9 net_4 net_5 129.804
r10 net_5 sink5_A 170.049
r11 driver_Y net_6 193.512
r12 net_6 sink6_A 57.0713
r13 net_3 net_7 94.2339
r14 net_7 sink7_A2 73.6736
r15 net_7 net_8 56.8818
r16 net_8 sink8_A2 81.9346
