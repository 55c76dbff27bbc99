* Case met1/s08_2465788_shielded_slow_x2: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.4346e-14
c2 net_1 0 9.46684e-16
c3 sink1_A 0 2.14867e-16
c4 net_2 0 5.95258e-16
c5 sink2_A 0 2.34217e-16
c6 net_3 0 2.92317e-16
c7 sink3_B1 0 1.15772e-16
c8 net_4 0 3.13798e-16
c9 sink4_A 0 1.94771e-16
c10 net_5 0 4.11248e-16
c11 sink5_B1 0 1.75309e-16
c12 net_6 0 2.75987e-16
c13 sink6_A 0 1.48105e-16
c14 net_7 0 3.35137e-16
c15 sink7_A 0 2.13745e-16
c16 net_8 0 6.69615e-14
c17 sink8_B1 0 3.31759e-14
r1 driver_Y net_1 4.27946
r2 net_1 sink1_A 4.52769
r3 net_1 net_2 4.91314
r4 net_2 sink2_A 4.93546
r5 net_1 net_3 3.72018
r6 net_3 sink3_B1 2.43955
r7 net_1 net_4 2.50817
r8 net_4 sink4_A 4.10423
r9 driver_Y net_5 4.97174
r10 net_5 sink5_B1 3.69414
r11 net_2 net_6 2.69475
r12 net_6 sink6_A 3.12089
r13 driver_Y net_7 2.55799
r14 net_7 sink7_A 4.50406
r15 driver_Y net_8 711.934
r16 net_8 sink8_B1 699.087
