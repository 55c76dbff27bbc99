* Case thesis018/s03_1074218_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.97851e-16
c2 net_1 0 2.70695e-16
c3 sink1_B1 0 8.96509e-17
c4 net_2 0 1.6746e-16
c5 sink2_A 0 9.05465e-17
c6 net_3 0 1.73464e-16
c7 sink3_A 0 7.97438e-17
r1 driver_Y net_1 0.179517
r2 net_1 sink1_B1 0.154554
r3 net_1 net_2 0.132594
r4 net_2 sink2_A 0.156098
r5 driver_Y net_3 0.161569
r6 net_3 sink3_A 0.137474
