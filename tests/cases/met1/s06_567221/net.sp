* Case met1/s06_567221: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.05308e-14
c2 net_1 0 8.96341e-15
c3 sink1_B1 0 4.03318e-15
c4 net_2 0 1.56036e-14
c5 sink2_A 0 2.9231e-15
c6 net_3 0 1.05802e-14
c7 sink3_B1 0 5.49436e-15
c8 net_4 0 7.59759e-15
c9 sink4_A1 0 2.03426e-15
c10 net_5 0 6.09429e-15
c11 sink5_A 0 1.81044e-15
c12 net_6 0 7.35846e-15
c13 sink6_A1 0 4.01043e-15
r1 driver_Y net_1 34.1256
r2 net_1 sink1_B1 84.9877
r3 net_1 net_2 69.7648
r4 net_2 sink2_A 61.5958
r5 net_2 net_3 107.17
r6 net_3 sink3_B1 115.778
r7 driver_Y net_4 117.231
r8 net_4 sink4_A1 42.8663
r9 net_2 net_5 90.2698
r10 net_5 sink5_A 38.1498
r11 driver_Y net_6 70.5502
r12 net_6 sink6_A1 84.5083
