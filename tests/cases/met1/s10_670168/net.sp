* Case met1/s10_670168: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.95932e-14
c2 net_1 0 1.54994e-14
c3 sink1_A 0 7.22104e-15
c4 net_2 0 2.43616e-14
c5 sink2_A 0 5.69562e-15
c6 net_3 0 1.57647e-14
c7 sink3_B 0 5.2868e-15
c8 net_4 0 2.04586e-14
c9 sink4_A 0 6.78492e-15
c10 net_5 0 1.2234e-14
c11 sink5_A 0 3.39447e-15
c12 net_6 0 8.06809e-15
c13 sink6_A2 0 2.6165e-15
c14 net_7 0 1.33814e-14
c15 sink7_A 0 2.79113e-15
c16 net_8 0 9.5159e-15
c17 sink8_A1 0 3.94979e-15
c18 net_9 0 1.25884e-14
c19 sink9_A 0 6.93848e-15
c20 net_10 0 1.59471e-14
c21 sink10_A2 0 8.28175e-15
r1 driver_Y net_1 174.442
r2 net_1 sink1_A 152.163
r3 driver_Y net_2 168.36
r4 net_2 sink2_A 120.019
r5 net_2 net_3 105.914
r6 net_3 sink3_B 111.404
r7 driver_Y net_4 163.499
r8 net_4 sink4_A 142.973
r9 net_4 net_5 124.634
r10 net_5 sink5_A 71.5286
r11 net_3 net_6 114.877
r12 net_6 sink6_A2 55.1352
r13 net_5 net_7 61.6342
r14 net_7 sink7_A 58.8151
r15 driver_Y net_8 117.29
r16 net_8 sink8_A1 83.2306
r17 net_2 net_9 119.057
r18 net_9 sink9_A 146.209
r19 net_7 net_10 161.524
r20 net_10 sink10_A2 174.514
