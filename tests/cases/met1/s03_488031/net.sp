* Case met1/s03_488031: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.95365e-15
c2 net_1 0 9.68787e-15
c3 sink1_A 0 2.00566e-15
c4 net_2 0 5.66898e-15
c5 sink2_A2 0 1.91201e-15
c6 net_3 0 5.47971e-15
c7 sink3_A 0 1.4513e-15
r1 driver_Y net_1 82.7132
r2 net_1 sink1_A 42.2634
r3 net_1 net_2 79.1674
r4 net_2 sink2_A2 40.29
r5 driver_Y net_3 84.8871
r6 net_3 sink3_A 30.5819
