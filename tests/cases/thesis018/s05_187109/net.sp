* Case thesis018/s05_187109: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.8999e-15
c2 net_1 0 1.35509e-14
c3 sink1_B1 0 4.90471e-15
c4 net_2 0 5.67692e-15
c5 sink2_B 0 3.58551e-15
c6 net_3 0 1.52613e-14
c7 sink3_B 0 5.43878e-15
c8 net_4 0 6.87581e-15
c9 sink4_A 0 3.37097e-15
c10 net_5 0 7.52264e-15
c11 sink5_A 0 1.85987e-15
r1 driver_Y net_1 4.12897
r2 net_1 sink1_B1 8.45547
r3 net_1 net_2 3.60548
r4 net_2 sink2_B 6.18124
r5 net_1 net_3 7.17119
r6 net_3 sink3_B 9.37618
r7 driver_Y net_4 6.04216
r8 net_4 sink4_A 5.81139
r9 net_3 net_5 9.76234
r10 net_5 sink5_A 3.20631
