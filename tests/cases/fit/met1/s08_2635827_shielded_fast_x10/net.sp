* Case met1/s08_2635827_shielded_fast_x10: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.14951e-13
c2 net_1 0 1.08654e-13
c3 sink1_A2 0 3.06069e-14
c4 net_2 0 1.00528e-13
c5 sink2_B1 0 1.32226e-14
c6 net_3 0 1.0858e-13
c7 sink3_A 0 3.26338e-14
c8 net_4 0 6.27298e-14
c9 sink4_A 0 1.4601e-14
c10 net_5 0 6.37411e-14
c11 sink5_A 0 2.56703e-14
c12 net_6 0 3.72723e-14
c13 sink6_A 0 1.46665e-14
c14 net_7 0 3.5867e-14
c15 sink7_B1 0 1.70695e-14
c16 net_8 0 5.39717e-14
c17 sink8_A2 0 1.95754e-14
r1 driver_Y net_1 603.027
r2 net_1 sink1_A2 644.952
r3 net_1 net_2 1041.59
r4 net_2 sink2_B1 278.629
r5 net_2 net_3 798.116
r6 net_3 sink3_A 687.664
r7 driver_Y net_4 618.073
r8 net_4 sink4_A 307.674
r9 net_3 net_5 802.234
r10 net_5 sink5_A 540.927
r11 driver_Y net_6 476.353
r12 net_6 sink6_A 309.054
r13 net_4 net_7 396.102
r14 net_7 sink7_B1 359.691
r15 driver_Y net_8 724.802
r16 net_8 sink8_A2 412.496
