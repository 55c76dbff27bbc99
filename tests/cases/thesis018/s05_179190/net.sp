* Case thesis018/s05_179190: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.88327e-15
c2 net_1 0 5.08304e-15
c3 sink1_A 0 2.18725e-15
c4 net_2 0 3.42249e-15
c5 sink2_B1 0 1.30721e-15
c6 net_3 0 2.34538e-15
c7 sink3_A 0 1.34399e-15
c8 net_4 0 4.77738e-15
c9 sink4_B 0 1.90136e-15
c10 net_5 0 3.86055e-15
c11 sink5_A 0 2.0859e-15
r1 driver_Y net_1 3.24426
r2 net_1 sink1_A 3.77072
r3 net_1 net_2 1.74793
r4 net_2 sink2_B1 2.25356
r5 driver_Y net_3 1.72635
r6 net_3 sink3_A 2.31697
r7 net_2 net_4 1.8987
r8 net_4 sink4_B 3.27784
r9 net_4 net_5 3.05942
r10 net_5 sink5_A 3.59598
