* Case met1/s08_2613648_shielded_slow_x5: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.14362e-14
c2 net_1 0 9.413e-14
c3 sink1_A 0 1.34743e-14
c4 net_2 0 8.96193e-14
c5 sink2_A 0 1.49582e-14
c6 net_3 0 5.77058e-14
c7 sink3_A 0 2.65629e-14
c8 net_4 0 8.45197e-14
c9 sink4_A 0 2.20863e-14
c10 net_5 0 1.21149e-13
c11 sink5_A 0 4.29381e-14
c12 net_6 0 6.33418e-14
c13 sink6_A 0 2.36806e-14
c14 net_7 0 4.12065e-14
c15 sink7_A 0 2.32663e-14
c16 net_8 0 4.71356e-14
c17 sink8_A1 0 2.10132e-14
r1 driver_Y net_1 451.706
r2 net_1 sink1_A 283.931
r3 net_1 net_2 366.565
r4 net_2 sink2_A 315.201
r5 net_2 net_3 656.248
r6 net_3 sink3_A 559.737
r7 net_1 net_4 503.279
r8 net_4 sink4_A 465.405
r9 net_4 net_5 812.324
r10 net_5 sink5_A 904.798
r11 net_5 net_6 835.745
r12 net_6 sink6_A 499
r13 net_1 net_7 378.037
r14 net_7 sink7_A 490.27
r15 net_2 net_8 550.455
r16 net_8 sink8_A1 442.793
