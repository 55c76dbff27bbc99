* Case thesis018/s03_1105894_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.15252e-16
c2 net_1 0 2.11753e-16
c3 sink1_B 0 9.01156e-17
c4 net_2 0 2.33904e-16
c5 sink2_A 0 1.07037e-16
c6 net_3 0 3.24709e-16
c7 sink3_B 0 1.57961e-16
r1 driver_Y net_1 0.209696
r2 net_1 sink1_B 0.155355
r3 driver_Y net_2 0.218712
r4 net_2 sink2_A 0.184527
r5 driver_Y net_3 0.287464
r6 net_3 sink3_B 0.272317
