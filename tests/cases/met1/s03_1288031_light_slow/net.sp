* Case met1/s03_1288031_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.35768e-16
c2 net_1 0 5.96151e-16
c3 sink1_A1 0 1.68633e-16
c4 net_2 0 4.73097e-16
c5 sink2_A 0 1.62589e-16
c6 net_3 0 3.74691e-16
c7 sink3_B 0 2.55934e-16
r1 driver_Y net_1 4.96813
r2 net_1 sink1_A1 3.55346
r3 net_1 net_2 4.04057
r4 net_2 sink2_A 3.42611
r5 net_2 net_3 2.50248
r6 net_3 sink3_B 5.39307
