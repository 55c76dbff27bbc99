* Case thesis018/s07_1121732_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.51953e-15
c2 net_1 0 9.23059e-15
c3 sink1_A 0 1.50988e-15
c4 net_2 0 4.88187e-15
c5 sink2_A1 0 9.92407e-16
c6 net_3 0 9.57443e-15
c7 sink3_A 0 2.95018e-15
c8 net_4 0 7.34132e-15
c9 sink4_A 0 1.71289e-15
c10 net_5 0 4.73592e-15
c11 sink5_A 0 2.81994e-15
c12 net_6 0 5.73916e-15
c13 sink6_A 0 2.71388e-15
c14 net_7 0 5.58323e-15
c15 sink7_A 0 2.94951e-15
r1 driver_Y net_1 4.34355
r2 net_1 sink1_A 2.60295
r3 net_1 net_2 3.80384
r4 net_2 sink2_A1 1.71086
r5 net_2 net_3 2.90139
r6 net_3 sink3_A 5.08596
r7 net_1 net_4 5.16272
r8 net_4 sink4_A 2.95294
r9 net_3 net_5 3.30305
r10 net_5 sink5_A 4.86143
r11 net_3 net_6 5.21542
r12 net_6 sink6_A 4.67859
r13 net_4 net_7 4.54041
r14 net_7 sink7_A 5.0848
