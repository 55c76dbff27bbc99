* Case thesis018/s03_123757: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.19672e-15
c2 net_1 0 6.62273e-15
c3 sink1_A1 0 2.18747e-15
c4 net_2 0 7.52264e-15
c5 sink2_A 0 2.55675e-15
c6 net_3 0 3.03945e-15
c7 sink3_A 0 1.31211e-15
r1 driver_Y net_1 2.06308
r2 net_1 sink1_A1 3.77108
r3 net_1 net_2 5.58308
r4 net_2 sink2_A 4.40771
r5 net_2 net_3 2.97785
r6 net_3 sink3_A 2.26201
