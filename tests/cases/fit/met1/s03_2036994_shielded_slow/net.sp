* Case met1/s03_2036994_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.87959e-14
c2 net_1 0 4.21769e-14
c3 sink1_A1 0 2.09307e-14
c4 net_2 0 1.84273e-15
c5 sink2_A 0 6.12465e-16
c6 net_3 0 2.06303e-15
c7 sink3_B 0 8.43009e-16
r1 driver_Y net_1 396.069
r2 net_1 sink1_A1 441.055
r3 net_1 net_2 25.9244
r4 net_2 sink2_A 12.9059
r5 net_1 net_3 25.7083
r6 net_3 sink3_B 17.764
