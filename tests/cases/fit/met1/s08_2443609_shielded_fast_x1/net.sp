* Case met1/s08_2443609_shielded_fast_x1: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.39402e-14
c2 net_1 0 2.46111e-14
c3 sink1_B1 0 6.70445e-16
c4 net_2 0 3.50308e-15
c5 sink2_B1 0 1.35986e-15
c6 net_3 0 2.30446e-14
c7 sink3_B 0 1.33675e-14
c8 net_4 0 2.23905e-15
c9 sink4_A2 0 1.28205e-15
c10 net_5 0 1.25059e-15
c11 sink5_B 0 6.3873e-16
c12 net_6 0 2.1763e-15
c13 sink6_B 0 1.02545e-15
c14 net_7 0 1.9198e-15
c15 sink7_B1 0 1.36856e-15
c16 net_8 0 1.96635e-15
c17 sink8_A2 0 1.09119e-15
r1 driver_Y net_1 269.499
r2 net_1 sink1_B1 14.1277
r3 net_1 net_2 18.1705
r4 net_2 sink2_B1 28.655
r5 net_1 net_3 203.918
r6 net_3 sink3_B 281.681
r7 net_2 net_4 8.55014
r8 net_4 sink4_A2 27.0156
r9 net_1 net_5 12.8932
r10 net_5 sink5_B 13.4594
r11 driver_Y net_6 24.2509
r12 net_6 sink6_B 21.6083
r13 net_4 net_7 11.6158
r14 net_7 sink7_B1 28.8384
r15 net_2 net_8 18.4416
r16 net_8 sink8_A2 22.9936
