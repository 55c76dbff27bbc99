* Case met1/s03_2295749_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.69949e-16
c2 net_1 0 7.47364e-16
c3 sink1_A1 0 2.49912e-16
c4 net_2 0 1.13697e-15
c5 sink2_A 0 3.63257e-16
c6 net_3 0 9.01135e-16
c7 sink3_B 0 4.54924e-16
r1 driver_Y net_1 3.58118
r2 net_1 sink1_A1 5.26619
r3 net_1 net_2 6.90117
r4 net_2 sink2_A 7.65459
r5 net_2 net_3 9.40261
r6 net_3 sink3_B 9.58622
