* Case thesis018/s05_171271: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.46211e-14
c2 net_1 0 7.0617e-14
c3 sink1_B 0 1.60379e-14
c4 net_2 0 7.51109e-14
c5 sink2_A 0 2.10864e-14
c6 net_3 0 4.65052e-14
c7 sink3_A 0 1.22704e-14
c8 net_4 0 3.01505e-14
c9 sink4_B 0 1.51907e-14
c10 net_5 0 5.4009e-14
c11 sink5_A 0 2.92176e-14
r1 driver_Y net_1 34.1853
r2 net_1 sink1_B 27.6486
r3 net_1 net_2 34.1165
r4 net_2 sink2_A 36.352
r5 net_2 net_3 59.0189
r6 net_3 sink3_A 21.1536
r7 net_1 net_4 25.7899
r8 net_4 sink4_B 26.1881
r9 driver_Y net_5 42.7392
r10 net_5 sink5_A 50.3696
