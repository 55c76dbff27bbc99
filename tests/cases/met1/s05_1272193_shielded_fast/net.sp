* Case met1/s05_1272193_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.19074e-14
c2 net_1 0 8.78262e-14
c3 sink1_A 0 4.71526e-14
c4 net_2 0 1.37831e-13
c5 sink2_A2 0 7.81824e-14
c6 net_3 0 1.15783e-13
c7 sink3_A 0 5.88667e-14
c8 net_4 0 3.92005e-14
c9 sink4_A1 0 3.61654e-14
c10 net_5 0 2.65766e-15
c11 sink5_A 0 1.12094e-15
r1 driver_Y net_1 857.08
r2 net_1 sink1_A 993.604
r3 driver_Y net_2 25.9983
r4 net_2 sink2_A2 1647.47
r5 net_2 net_3 1199.35
r6 net_3 sink3_A 1240.45
r7 net_2 net_4 31.5759
r8 net_4 sink4_A1 762.081
r9 net_4 net_5 32.3818
r10 net_5 sink5_A 23.6207
