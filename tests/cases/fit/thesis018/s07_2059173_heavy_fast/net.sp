* Case thesis018/s07_2059173_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.03638e-15
c2 net_1 0 1.00737e-14
c3 sink1_A 0 3.65386e-15
c4 net_2 0 7.55968e-15
c5 sink2_A 0 3.16633e-15
c6 net_3 0 6.95189e-15
c7 sink3_B1 0 3.44658e-15
c8 net_4 0 1.0381e-14
c9 sink4_B1 0 3.10013e-15
c10 net_5 0 3.5928e-15
c11 sink5_A2 0 2.52475e-15
c12 net_6 0 4.66252e-15
c13 sink6_A 0 1.82064e-15
c14 net_7 0 6.10437e-15
c15 sink7_B1 0 3.19321e-15
r1 driver_Y net_1 5.2561
r2 net_1 sink1_A 6.29908
r3 driver_Y net_2 2.55522
r4 net_2 sink2_A 5.4586
r5 driver_Y net_3 6.04299
r6 net_3 sink3_B1 5.94172
r7 net_1 net_4 5.8113
r8 net_4 sink4_B1 5.34447
r9 net_4 net_5 1.84126
r10 net_5 sink5_A2 4.35254
r11 net_4 net_6 4.89927
r12 net_6 sink6_A 3.13869
r13 net_2 net_7 5.01869
r14 net_7 sink7_B1 5.50494
