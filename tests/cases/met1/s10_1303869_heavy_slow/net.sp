* Case met1/s10_1303869_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.23006e-15
c2 net_1 0 6.54142e-15
c3 sink1_A 0 1.69503e-15
c4 net_2 0 9.83804e-15
c5 sink2_A 0 1.16526e-15
c6 net_3 0 3.98764e-15
c7 sink3_A1 0 2.63548e-15
c8 net_4 0 9.54971e-15
c9 sink4_A1 0 2.67641e-15
c10 net_5 0 4.95936e-15
c11 sink5_A 0 1.93921e-15
c12 net_6 0 5.78569e-15
c13 sink6_A 0 2.23113e-15
c14 net_7 0 3.85591e-15
c15 sink7_B 0 2.03386e-15
c16 net_8 0 4.42255e-15
c17 sink8_A 0 1.38796e-15
c18 net_9 0 6.221e-15
c19 sink9_A 0 2.90553e-15
c20 net_10 0 4.95087e-15
c21 sink10_A 0 3.14454e-15
r1 driver_Y net_1 40.3445
r2 net_1 sink1_A 35.7178
r3 net_1 net_2 61.7794
r4 net_2 sink2_A 24.5545
r5 net_2 net_3 28.4929
r6 net_3 sink3_A1 55.5352
r7 net_2 net_4 55.6428
r8 net_4 sink4_A1 56.3977
r9 net_4 net_5 25.2467
r10 net_5 sink5_A 40.8632
r11 net_2 net_6 36.8389
r12 net_6 sink6_A 47.0147
r13 net_5 net_7 38.3945
r14 net_7 sink7_B 42.8577
r15 net_4 net_8 63.9454
r16 net_8 sink8_A 29.2472
r17 driver_Y net_9 69.8639
r18 net_9 sink9_A 61.2257
r19 net_6 net_10 38.0632
r20 net_10 sink10_A 66.2622
