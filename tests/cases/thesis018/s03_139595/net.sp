* Case thesis018/s03_139595: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.54035e-15
c2 net_1 0 2.63643e-15
c3 sink1_A 0 8.59017e-16
c4 net_2 0 9.76494e-16
c5 sink2_A1 0 3.2343e-16
c6 net_3 0 1.47325e-15
c7 sink3_A 0 5.83122e-16
r1 driver_Y net_1 1.52963
r2 net_1 sink1_A 1.4809
r3 driver_Y net_2 1.12585
r4 net_2 sink2_A1 0.557576
r5 net_1 net_3 1.53454
r6 net_3 sink3_A 1.00527
