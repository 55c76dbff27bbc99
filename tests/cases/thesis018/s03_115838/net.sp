* Case thesis018/s03_115838: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.57881e-15
c2 net_1 0 4.57266e-15
c3 sink1_A 0 2.38226e-15
c4 net_2 0 1.45983e-14
c5 sink2_A2 0 5.30618e-15
c6 net_3 0 9.51832e-15
c7 sink3_A 0 3.61465e-15
r1 driver_Y net_1 3.77614
r2 net_1 sink1_A 4.1069
r3 driver_Y net_2 5.84144
r4 net_2 sink2_A2 9.14758
r5 net_2 net_3 10.1776
r6 net_3 sink3_A 6.23147
