* Case met1/s06_559302: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.84858e-15
c2 net_1 0 9.46884e-15
c3 sink1_A 0 2.14083e-15
c4 net_2 0 5.20451e-15
c5 sink2_B 0 2.99904e-15
c6 net_3 0 3.99313e-15
c7 sink3_B1 0 1.56442e-15
c8 net_4 0 5.58123e-15
c9 sink4_A2 0 2.98848e-15
c10 net_5 0 4.12936e-15
c11 sink5_A 0 1.4924e-15
c12 net_6 0 2.30136e-15
c13 sink6_A 0 1.19082e-15
r1 driver_Y net_1 25.5314
r2 net_1 sink1_A 45.1118
r3 net_1 net_2 23.0723
r4 net_2 sink2_B 63.1962
r5 net_1 net_3 51.1781
r6 net_3 sink3_B1 32.9657
r7 net_1 net_4 54.6348
r8 net_4 sink4_A2 62.9736
r9 driver_Y net_5 55.5663
r10 net_5 sink5_A 31.4481
r11 net_2 net_6 23.4016
r12 net_6 sink6_A 25.0931
