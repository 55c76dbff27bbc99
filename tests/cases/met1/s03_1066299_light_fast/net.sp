* Case met1/s03_1066299_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.57618e-16
c2 net_1 0 4.53265e-16
c3 sink1_A1 0 1.73203e-16
c4 net_2 0 3.36176e-16
c5 sink2_A 0 1.4771e-16
c6 net_3 0 3.42094e-16
c7 sink3_A 0 1.76073e-16
r1 driver_Y net_1 1.93014
r2 net_1 sink1_A1 3.64975
r3 net_1 net_2 3.97138
r4 net_2 sink2_A 3.11256
r5 driver_Y net_3 3.49841
r6 net_3 sink3_A 3.71024
