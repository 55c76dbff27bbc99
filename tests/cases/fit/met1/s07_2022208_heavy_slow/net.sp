* Case met1/s07_2022208_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.71147e-15
c2 net_1 0 8.24477e-15
c3 sink1_A1 0 2.52215e-15
c4 net_2 0 9.72231e-15
c5 sink2_A 0 4.65484e-15
c6 net_3 0 9.46553e-15
c7 sink3_B1 0 2.29678e-15
c8 net_4 0 7.03198e-15
c9 sink4_A 0 1.73922e-15
c10 net_5 0 6.44688e-15
c11 sink5_A 0 3.47277e-15
c12 net_6 0 5.7855e-15
c13 sink6_B1 0 1.8648e-15
c14 net_7 0 4.26196e-15
c15 sink7_B 0 2.13505e-15
r1 driver_Y net_1 78.2085
r2 net_1 sink1_A1 53.147
r3 net_1 net_2 42.3793
r4 net_2 sink2_A 98.0873
r5 net_2 net_3 64.4031
r6 net_3 sink3_B1 48.3981
r7 net_3 net_4 48.8588
r8 net_4 sink4_A 36.6492
r9 net_4 net_5 62.6707
r10 net_5 sink5_A 73.1786
r11 net_3 net_6 37.799
r12 net_6 sink6_B1 39.2954
r13 net_6 net_7 44.8184
r14 net_7 sink7_B 44.9901
