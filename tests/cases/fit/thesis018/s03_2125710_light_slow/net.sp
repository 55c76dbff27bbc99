* Case thesis018/s03_2125710_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.17683e-15
c2 net_1 0 4.761e-15
c3 sink1_A 0 1.15189e-15
c4 net_2 0 4.41151e-15
c5 sink2_A2 0 2.76592e-15
c6 net_3 0 3.96217e-15
c7 sink3_A 0 1.8843e-15
r1 driver_Y net_1 2.63978
r2 net_1 sink1_A 1.9858
r3 driver_Y net_2 2.83692
r4 net_2 sink2_A2 4.76831
r5 net_1 net_3 3.58215
r6 net_3 sink3_A 3.24844
