* Case met1/s03_2073959_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.75573e-16
c2 net_1 0 1.44488e-15
c3 sink1_B1 0 4.22378e-16
c4 net_2 0 6.17967e-16
c5 sink2_A 0 2.51559e-16
c6 net_3 0 3.89812e-16
c7 sink3_B 0 2.09286e-16
r1 driver_Y net_1 10.0213
r2 net_1 sink1_B1 8.90039
r3 net_1 net_2 7.72099
r4 net_2 sink2_A 5.30089
r5 net_1 net_3 3.80407
r6 net_3 sink3_B 4.41011
