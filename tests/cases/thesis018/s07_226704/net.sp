* Case thesis018/s07_226704: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.10484e-15
c2 net_1 0 2.76177e-15
c3 sink1_A 0 4.71595e-16
c4 net_2 0 9.7538e-16
c5 sink2_A1 0 3.10021e-16
c6 net_3 0 1.5564e-15
c7 sink3_A2 0 6.27923e-16
c8 net_4 0 1.21577e-15
c9 sink4_A 0 7.34916e-16
c10 net_5 0 9.70611e-16
c11 sink5_B1 0 2.66101e-16
c12 net_6 0 1.30204e-15
c13 sink6_A 0 6.49393e-16
c14 net_7 0 8.93115e-16
c15 sink7_A 0 4.38191e-16
r1 driver_Y net_1 1.26705
r2 net_1 sink1_A 0.813006
r3 driver_Y net_2 1.14705
r4 net_2 sink2_A1 0.53446
r5 net_1 net_3 0.771692
r6 net_3 sink3_A2 1.08251
r7 net_3 net_4 0.828961
r8 net_4 sink4_A 1.26696
r9 driver_Y net_5 1.21454
r10 net_5 sink5_B1 0.458744
r11 net_1 net_6 1.12513
r12 net_6 sink6_A 1.11952
r13 net_1 net_7 0.784266
r14 net_7 sink7_A 0.755419
