* Case met1/s08_2458395_shielded_fast_x2: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.67427e-14
c2 net_1 0 8.65566e-14
c3 sink1_A2 0 4.89135e-14
c4 net_2 0 1.39496e-14
c5 sink2_A 0 5.88723e-15
c6 net_3 0 1.33293e-14
c7 sink3_A 0 4.78923e-15
c8 net_4 0 9.82701e-15
c9 sink4_A 0 2.57582e-15
c10 net_5 0 5.09283e-15
c11 sink5_A 0 2.7954e-15
c12 net_6 0 1.16864e-14
c13 sink6_A 0 4.94526e-15
c14 net_7 0 1.06714e-14
c15 sink7_B 0 7.43394e-15
c16 net_8 0 8.31409e-15
c17 sink8_A2 0 5.3935e-15
r1 driver_Y net_1 487.953
r2 net_1 sink1_A2 1030.71
r3 net_1 net_2 101.672
r4 net_2 sink2_A 124.056
r5 driver_Y net_3 75.5713
r6 net_3 sink3_A 100.919
r7 net_3 net_4 104.386
r8 net_4 sink4_A 54.278
r9 net_4 net_5 48.4116
r10 net_5 sink5_A 58.905
r11 net_1 net_6 142.051
r12 net_6 sink6_A 104.207
r13 net_2 net_7 68.2194
r14 net_7 sink7_B 156.649
r15 net_1 net_8 61.5431
r16 net_8 sink8_A2 113.652
