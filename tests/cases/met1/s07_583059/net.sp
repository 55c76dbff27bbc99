* Case met1/s07_583059: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.41006e-15
c2 net_1 0 5.43879e-15
c3 sink1_A 0 1.43385e-15
c4 net_2 0 3.2521e-15
c5 sink2_A 0 4.10398e-16
c6 net_3 0 2.54089e-15
c7 sink3_A 0 7.96658e-16
c8 net_4 0 2.2185e-15
c9 sink4_A1 0 1.00402e-15
c10 net_5 0 2.1804e-15
c11 sink5_A 0 7.58233e-16
c12 net_6 0 1.49865e-15
c13 sink6_A2 0 9.19209e-16
c14 net_7 0 2.05899e-15
c15 sink7_A 0 8.55077e-16
r1 driver_Y net_1 29.7129
r2 net_1 sink1_A 30.2142
r3 net_1 net_2 29.9126
r4 net_2 sink2_A 8.64797
r5 net_1 net_3 11.3855
r6 net_3 sink3_A 16.7873
r7 net_1 net_4 13.3817
r8 net_4 sink4_A1 21.1568
r9 net_2 net_5 29.968
r10 net_5 sink5_A 15.9776
r11 net_4 net_6 12.21
r12 net_6 sink6_A2 19.3697
r13 net_3 net_7 25.3691
r14 net_7 sink7_A 18.0183
