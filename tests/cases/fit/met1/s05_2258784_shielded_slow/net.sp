* Case met1/s05_2258784_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.563e-15
c2 net_1 0 7.29501e-15
c3 sink1_A 0 3.46283e-15
c4 net_2 0 1.0116e-15
c5 sink2_A 0 5.18768e-16
c6 net_3 0 1.31923e-15
c7 sink3_B 0 6.77611e-16
c8 net_4 0 7.98114e-16
c9 sink4_A 0 4.13373e-16
c10 net_5 0 1.19078e-15
c11 sink5_A 0 4.40789e-16
r1 driver_Y net_1 32.9358
r2 net_1 sink1_A 72.9692
r3 net_1 net_2 10.385
r4 net_2 sink2_A 10.9315
r5 net_1 net_3 13.5202
r6 net_3 sink3_B 14.2787
r7 net_1 net_4 8.10731
r8 net_4 sink4_A 8.71065
r9 net_1 net_5 15.8039
r10 net_5 sink5_A 9.28837
