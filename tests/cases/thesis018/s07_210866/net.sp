* Case thesis018/s07_210866: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.36694e-14
c2 net_1 0 7.37942e-15
c3 sink1_A2 0 4.58731e-15
c4 net_2 0 9.8381e-15
c5 sink2_A 0 1.50047e-15
c6 net_3 0 9.75634e-15
c7 sink3_A1 0 3.19765e-15
c8 net_4 0 7.8433e-15
c9 sink4_A 0 2.95469e-15
c10 net_5 0 5.1479e-15
c11 sink5_A 0 2.58906e-15
c12 net_6 0 4.44637e-15
c13 sink6_A 0 2.50562e-15
c14 net_7 0 8.56418e-15
c15 sink7_A 0 4.15619e-15
r1 driver_Y net_1 4.81345
r2 net_1 sink1_A2 7.90829
r3 driver_Y net_2 6.77449
r4 net_2 sink2_A 2.58673
r5 driver_Y net_3 3.54978
r6 net_3 sink3_A1 5.51259
r7 driver_Y net_4 8.42771
r8 net_4 sink4_A 5.09374
r9 net_3 net_5 4.41131
r10 net_5 sink5_A 4.46341
r11 net_3 net_6 3.34575
r12 net_6 sink6_A 4.31957
r13 net_2 net_7 7.59916
r14 net_7 sink7_A 7.16505
