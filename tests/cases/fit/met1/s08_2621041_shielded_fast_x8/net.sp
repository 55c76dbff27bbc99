* Case met1/s08_2621041_shielded_fast_x8: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 9.65116e-14
c2 net_1 0 2.38729e-14
c3 sink1_B1 0 6.16918e-15
c4 net_2 0 2.5017e-14
c5 sink2_A 0 8.19991e-15
c6 net_3 0 2.38803e-14
c7 sink3_A2 0 5.69792e-15
c8 net_4 0 1.81947e-14
c9 sink4_A1 0 1.34259e-14
c10 net_5 0 2.69306e-14
c11 sink5_A 0 7.92539e-15
c12 net_6 0 1.42133e-14
c13 sink6_A2 0 6.71773e-15
c14 net_7 0 1.44139e-13
c15 sink7_A 0 7.76137e-14
c16 net_8 0 1.23734e-14
c17 sink8_A1 0 8.19667e-15
r1 driver_Y net_1 106.695
r2 net_1 sink1_B1 129.998
r3 net_1 net_2 266.359
r4 net_2 sink2_A 172.789
r5 driver_Y net_3 282.652
r6 net_3 sink3_A2 120.067
r7 net_3 net_4 100.489
r8 net_4 sink4_A1 282.911
r9 driver_Y net_5 242.533
r10 net_5 sink5_A 167.005
r11 net_5 net_6 157.946
r12 net_6 sink6_A2 141.557
r13 driver_Y net_7 1401.82
r14 net_7 sink7_A 1635.48
r15 net_2 net_8 88.0117
r16 net_8 sink8_A1 172.721
