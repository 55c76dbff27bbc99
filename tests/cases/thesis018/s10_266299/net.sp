* Case thesis018/s10_266299: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.46342e-15
c2 net_1 0 9.51415e-15
c3 sink1_A 0 2.22097e-15
c4 net_2 0 4.23654e-15
c5 sink2_B1 0 3.0509e-15
c6 net_3 0 5.48288e-15
c7 sink3_A 0 1.63772e-15
c8 net_4 0 4.18668e-15
c9 sink4_A 0 2.14987e-15
c10 net_5 0 5.61848e-15
c11 sink5_B 0 2.55829e-15
c12 net_6 0 4.67965e-15
c13 sink6_B1 0 1.85046e-15
c14 net_7 0 3.9344e-15
c15 sink7_B1 0 1.64208e-15
c16 net_8 0 4.29689e-15
c17 sink8_B1 0 1.56509e-15
c18 net_9 0 2.48674e-15
c19 sink9_A2 0 1.18615e-15
c20 net_10 0 5.44581e-15
c21 sink10_A 0 2.91172e-15
r1 driver_Y net_1 2.99329
r2 net_1 sink1_A 3.82884
r3 net_1 net_2 2.04397
r4 net_2 sink2_B1 5.2596
r5 net_1 net_3 2.2602
r6 net_3 sink3_A 2.82335
r7 driver_Y net_4 3.51136
r8 net_4 sink4_A 3.70627
r9 net_1 net_5 5.27561
r10 net_5 sink5_B 4.41036
r11 driver_Y net_6 4.87738
r12 net_6 sink6_B1 3.1901
r13 driver_Y net_7 1.48451
r14 net_7 sink7_B1 2.83087
r15 net_7 net_8 2.46733
r16 net_8 sink8_B1 2.69814
r17 net_8 net_9 2.24215
r18 net_9 sink9_A2 2.04487
r19 net_3 net_10 4.36866
r20 net_10 sink10_A 5.01965
