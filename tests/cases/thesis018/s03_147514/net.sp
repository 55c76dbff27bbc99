* Case thesis018/s03_147514: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.23699e-13
c2 net_1 0 2.47185e-13
c3 sink1_B 0 6.02441e-14
c4 net_2 0 1.80558e-13
c5 sink2_A 0 1.39371e-13
c6 net_3 0 1.3907e-13
c7 sink3_A 0 6.1125e-14
r1 driver_Y net_1 251.273
r2 net_1 sink1_B 103.858
r3 net_1 net_2 71.0039
r4 net_2 sink2_A 240.268
r5 driver_Y net_3 134.373
r6 net_3 sink3_A 105.376
