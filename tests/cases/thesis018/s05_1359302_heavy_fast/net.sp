* Case thesis018/s05_1359302_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.11484e-15
c2 net_1 0 6.2212e-15
c3 sink1_B 0 2.3885e-15
c4 net_2 0 5.18502e-15
c5 sink2_A2 0 1.64064e-15
c6 net_3 0 4.52376e-15
c7 sink3_A 0 9.56195e-16
c8 net_4 0 3.98659e-15
c9 sink4_B 0 2.10934e-15
c10 net_5 0 3.23919e-15
c11 sink5_B 0 1.62088e-15
r1 driver_Y net_1 3.85749
r2 net_1 sink1_B 4.11765
r3 net_1 net_2 2.74989
r4 net_2 sink2_A2 2.82837
r5 net_2 net_3 3.36044
r6 net_3 sink3_A 1.64843
r7 driver_Y net_4 3.23628
r8 net_4 sink4_B 3.6364
r9 net_3 net_5 2.78987
r10 net_5 sink5_B 2.79432
