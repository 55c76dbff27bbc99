* Case met1/s03_2081352_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.27336e-16
c2 net_1 0 1.58771e-15
c3 sink1_A 0 4.7573e-16
c4 net_2 0 1.79759e-15
c5 sink2_A 0 5.33617e-16
c6 net_3 0 8.9085e-16
c7 sink3_A 0 3.11522e-16
r1 driver_Y net_1 9.00487
r2 net_1 sink1_A 10.0246
r3 net_1 net_2 14.427
r4 net_2 sink2_A 11.2444
r5 net_2 net_3 12.2077
r6 net_3 sink3_A 6.56443
