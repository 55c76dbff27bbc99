* Case met1/s03_2007422_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.10007e-16
c2 net_1 0 9.43428e-16
c3 sink1_B1 0 6.81928e-16
c4 net_2 0 9.90893e-16
c5 sink2_A 0 5.08506e-16
c6 net_3 0 7.81021e-16
c7 sink3_A 0 5.47142e-16
r1 driver_Y net_1 5.51036
r2 net_1 sink1_B1 14.3697
r3 driver_Y net_2 5.23657
r4 net_2 sink2_A 10.7153
r5 net_2 net_3 4.92833
r6 net_3 sink3_A 11.5294
