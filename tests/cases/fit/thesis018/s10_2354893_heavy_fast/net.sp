* Case thesis018/s10_2354893_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.73781e-15
c2 net_1 0 1.42658e-14
c3 sink1_A 0 2.08647e-15
c4 net_2 0 1.16469e-14
c5 sink2_A1 0 3.50187e-15
c6 net_3 0 3.85572e-15
c7 sink3_B1 0 1.51773e-15
c8 net_4 0 8.46754e-15
c9 sink4_A2 0 3.31187e-15
c10 net_5 0 5.95468e-15
c11 sink5_A 0 3.32809e-15
c12 net_6 0 6.40822e-15
c13 sink6_A 0 3.39247e-15
c14 net_7 0 4.55373e-15
c15 sink7_A1 0 2.34923e-15
c16 net_8 0 4.50256e-15
c17 sink8_A 0 3.13114e-15
c18 net_9 0 3.33602e-15
c19 sink9_A1 0 2.34033e-15
c20 net_10 0 4.61558e-15
c21 sink10_A 0 3.22333e-15
r1 driver_Y net_1 6.4438
r2 net_1 sink1_A 3.59696
r3 net_1 net_2 4.07826
r4 net_2 sink2_A1 6.03705
r5 net_1 net_3 4.03058
r6 net_3 sink3_B1 2.61649
r7 net_1 net_4 6.44392
r8 net_4 sink4_A2 5.7095
r9 net_4 net_5 2.44419
r10 net_5 sink5_A 5.73746
r11 net_2 net_6 5.19899
r12 net_6 sink6_A 5.84845
r13 net_5 net_7 2.08392
r14 net_7 sink7_A1 4.04996
r15 net_2 net_8 2.36426
r16 net_8 sink8_A 5.39793
r17 net_7 net_9 1.71652
r18 net_9 sink9_A1 4.03462
r19 net_2 net_10 2.40017
r20 net_10 sink10_A 5.55686
