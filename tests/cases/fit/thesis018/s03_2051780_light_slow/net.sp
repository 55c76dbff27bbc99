* Case thesis018/s03_2051780_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.30119e-15
c2 net_1 0 7.84839e-16
c3 sink1_B 0 2.68823e-16
c4 net_2 0 8.04476e-16
c5 sink2_A2 0 2.41086e-16
c6 net_3 0 5.63944e-16
c7 sink3_A 0 3.42161e-16
r1 driver_Y net_1 0.889585
r2 net_1 sink1_B 0.463438
r3 driver_Y net_2 0.971256
r4 net_2 sink2_A2 0.41562
r5 driver_Y net_3 0.382343
r6 net_3 sink3_A 0.589868
