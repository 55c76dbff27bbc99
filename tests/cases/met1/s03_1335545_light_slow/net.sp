* Case met1/s03_1335545_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.87168e-16
c2 net_1 0 2.89233e-16
c3 sink1_B 0 8.39018e-17
c4 net_2 0 1.88282e-16
c5 sink2_B1 0 1.1215e-16
c6 net_3 0 1.88382e-16
c7 sink3_B1 0 9.4086e-17
r1 driver_Y net_1 2.33977
r2 net_1 sink1_B 1.76799
r3 driver_Y net_2 1.60427
r4 net_2 sink2_B1 2.36323
r5 net_1 net_3 1.98701
r6 net_3 sink3_B1 1.98259
