* Case met1/s08_606816: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.87823e-15
c2 net_1 0 6.59757e-15
c3 sink1_A 0 2.03897e-15
c4 net_2 0 7.2284e-15
c5 sink2_A 0 2.20163e-15
c6 net_3 0 4.23806e-15
c7 sink3_A 0 2.32322e-15
c8 net_4 0 3.91027e-15
c9 sink4_A1 0 1.67847e-15
c10 net_5 0 4.9284e-15
c11 sink5_B1 0 2.04202e-15
c12 net_6 0 3.81985e-15
c13 sink6_A 0 2.62672e-15
c14 net_7 0 4.43846e-15
c15 sink7_B1 0 1.15587e-15
c16 net_8 0 3.49021e-15
c17 sink8_B1 0 2.25769e-15
r1 driver_Y net_1 21.9556
r2 net_1 sink1_A 42.9653
r3 net_1 net_2 33.7543
r4 net_2 sink2_A 46.393
r5 net_1 net_3 40.3496
r6 net_3 sink3_A 48.9552
r7 net_2 net_4 47.0288
r8 net_4 sink4_A1 35.3689
r9 driver_Y net_5 17.6228
r10 net_5 sink5_B1 43.0297
r11 net_2 net_6 25.1417
r12 net_6 sink6_A 55.3506
r13 net_5 net_7 43.1993
r14 net_7 sink7_B1 24.3567
r15 net_7 net_8 25.9718
r16 net_8 sink8_B1 47.5744
