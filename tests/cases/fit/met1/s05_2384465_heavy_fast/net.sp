* Case met1/s05_2384465_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.59485e-15
c2 net_1 0 7.16998e-15
c3 sink1_A 0 2.20408e-15
c4 net_2 0 2.76183e-15
c5 sink2_A 0 1.52321e-15
c6 net_3 0 1.62044e-15
c7 sink3_A 0 6.78869e-16
c8 net_4 0 3.09971e-15
c9 sink4_A2 0 2.18502e-15
c10 net_5 0 3.12279e-15
c11 sink5_A 0 1.39896e-15
r1 driver_Y net_1 39.4263
r2 net_1 sink1_A 46.4446
r3 net_1 net_2 26.1003
r4 net_2 sink2_A 32.0973
r5 net_1 net_3 19.841
r6 net_3 sink3_A 14.3052
r7 net_1 net_4 19.2745
r8 net_4 sink4_A2 46.0431
r9 driver_Y net_5 36.3248
r10 net_5 sink5_A 29.479
