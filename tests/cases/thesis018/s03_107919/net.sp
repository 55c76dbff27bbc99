* Case thesis018/s03_107919: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 9.55383e-15
c2 net_1 0 2.11415e-14
c3 sink1_A 0 8.6329e-15
c4 net_2 0 1.82847e-14
c5 sink2_A 0 9.27652e-15
c6 net_3 0 1.3427e-14
c7 sink3_A 0 7.37349e-15
r1 driver_Y net_1 6.03447
r2 net_1 sink1_A 14.8827
r3 net_1 net_2 15.5297
r4 net_2 sink2_A 15.9923
r5 driver_Y net_3 10.4359
r6 net_3 sink3_A 12.7115
