* Case thesis018/s10_258380: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.06723e-15
c2 net_1 0 4.88466e-15
c3 sink1_A1 0 9.82005e-16
c4 net_2 0 2.27014e-15
c5 sink2_A 0 7.65801e-16
c6 net_3 0 1.82658e-15
c7 sink3_A 0 8.00504e-16
c8 net_4 0 3.48735e-15
c9 sink4_A 0 8.81717e-16
c10 net_5 0 1.78424e-15
c11 sink5_A1 0 1.00041e-15
c12 net_6 0 1.40139e-15
c13 sink6_A 0 4.35213e-16
c14 net_7 0 2.02906e-15
c15 sink7_A 0 5.77754e-16
c16 net_8 0 9.69666e-16
c17 sink8_B 0 4.71546e-16
c18 net_9 0 1.59993e-15
c19 sink9_B1 0 5.79001e-16
c20 net_10 0 1.46271e-15
c21 sink10_A 0 3.73576e-16
r1 driver_Y net_1 1.34679
r2 net_1 sink1_A1 1.69293
r3 net_1 net_2 1.73467
r4 net_2 sink2_A 1.3202
r5 net_1 net_3 1.7689
r6 net_3 sink3_A 1.38003
r7 driver_Y net_4 1.47506
r8 net_4 sink4_A 1.52004
r9 net_4 net_5 1.35129
r10 net_5 sink5_A1 1.72465
r11 net_4 net_6 1.66564
r12 net_6 sink6_A 0.750285
r13 driver_Y net_7 0.741946
r14 net_7 sink7_A 0.996019
r15 net_2 net_8 0.858734
r16 net_8 sink8_B 0.812922
r17 net_7 net_9 1.76004
r18 net_9 sink9_B1 0.998168
r19 net_1 net_10 1.87762
r20 net_10 sink10_A 0.644027
