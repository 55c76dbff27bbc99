* Case thesis018/s03_915838_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.64565e-16
c2 net_1 0 1.55425e-16
c3 sink1_A 0 7.38832e-17
c4 net_2 0 1.67273e-16
c5 sink2_A 0 7.30307e-17
c6 net_3 0 1.69952e-16
c7 sink3_A 0 8.11708e-17
r1 driver_Y net_1 0.140574
r2 net_1 sink1_A 0.127371
r3 driver_Y net_2 0.162469
r4 net_2 sink2_A 0.125901
r5 driver_Y net_3 0.153053
r6 net_3 sink3_A 0.139934
