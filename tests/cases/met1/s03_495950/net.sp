* Case met1/s03_495950: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.0007e-15
c2 net_1 0 4.6287e-15
c3 sink1_A 0 1.97921e-15
c4 net_2 0 3.63538e-15
c5 sink2_A 0 8.57299e-16
c6 net_3 0 3.97888e-15
c7 sink3_A 0 2.55201e-15
r1 driver_Y net_1 55.8305
r2 net_1 sink1_A 41.7061
r3 driver_Y net_2 28.4728
r4 net_2 sink2_A 18.0651
r5 net_2 net_3 30.0672
r6 net_3 sink3_A 53.7762
