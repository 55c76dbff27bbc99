* Case met1/s03_2332714_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.82469e-14
c2 net_1 0 6.35902e-16
c3 sink1_A 0 1.72244e-16
c4 net_2 0 6.10329e-16
c5 sink2_A 0 3.26645e-16
c6 net_3 0 6.79502e-14
c7 sink3_B 0 3.98832e-14
r1 driver_Y net_1 3.79242
r2 net_1 sink1_A 3.62954
r3 net_1 net_2 5.97784
r4 net_2 sink2_A 6.88309
r5 driver_Y net_3 591.43
r6 net_3 sink3_B 840.424
