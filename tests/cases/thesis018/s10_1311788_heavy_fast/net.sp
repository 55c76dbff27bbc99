* Case thesis018/s10_1311788_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.3267e-15
c2 net_1 0 5.32261e-15
c3 sink1_A1 0 1.41575e-15
c4 net_2 0 7.52708e-15
c5 sink2_B1 0 2.16674e-15
c6 net_3 0 4.50511e-15
c7 sink3_A1 0 7.3276e-16
c8 net_4 0 3.75465e-15
c9 sink4_A1 0 1.37802e-15
c10 net_5 0 3.41719e-15
c11 sink5_A 0 1.08134e-15
c12 net_6 0 5.07799e-15
c13 sink6_B 0 1.3278e-15
c14 net_7 0 3.27116e-15
c15 sink7_B 0 1.93671e-15
c16 net_8 0 2.87301e-15
c17 sink8_A2 0 1.00326e-15
c18 net_9 0 4.58367e-15
c19 sink9_B1 0 2.23292e-15
c20 net_10 0 3.66262e-15
c21 sink10_A 0 1.85748e-15
r1 driver_Y net_1 2.63804
r2 net_1 sink1_A1 2.44068
r3 driver_Y net_2 2.8872
r4 net_2 sink2_B1 3.73535
r5 driver_Y net_3 2.47646
r6 net_3 sink3_A1 1.26324
r7 net_1 net_4 4.09719
r8 net_4 sink4_A1 2.37563
r9 net_3 net_5 4.02689
r10 net_5 sink5_A 1.86418
r11 net_2 net_6 3.24178
r12 net_6 sink6_B 2.28907
r13 driver_Y net_7 2.30053
r14 net_7 sink7_B 3.33878
r15 net_6 net_8 3.22335
r16 net_8 sink8_A2 1.72957
r17 driver_Y net_9 4.05258
r18 net_9 sink9_B1 3.84945
r19 net_2 net_10 3.11196
r20 net_10 sink10_A 3.20221
