* Case met1/s08_2451002_shielded_slow_x1: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.06439e-14
c2 net_1 0 6.09661e-14
c3 sink1_A 0 1.1077e-14
c4 net_2 0 6.39058e-14
c5 sink2_A 0 7.74396e-15
c6 net_3 0 3.93912e-14
c7 sink3_A 0 1.45862e-14
c8 net_4 0 2.65195e-14
c9 sink4_B 0 1.14937e-14
c10 net_5 0 2.07582e-14
c11 sink5_A 0 1.42372e-14
c12 net_6 0 2.06103e-14
c13 sink6_A 0 1.23534e-14
c14 net_7 0 2.46666e-14
c15 sink7_A2 0 1.75181e-14
c16 net_8 0 2.93328e-14
c17 sink8_A2 0 1.33111e-14
r1 driver_Y net_1 224.29
r2 net_1 sink1_A 233.415
r3 net_1 net_2 336.366
r4 net_2 sink2_A 163.182
r5 net_2 net_3 372.061
r6 net_3 sink3_A 307.362
r7 net_1 net_4 316.625
r8 net_4 sink4_B 242.197
r9 net_2 net_5 137.41
r10 net_5 sink5_A 300.009
r11 net_1 net_6 173.989
r12 net_6 sink6_A 260.313
r13 net_3 net_7 150.634
r14 net_7 sink7_A2 369.143
r15 net_2 net_8 337.611
r16 net_8 sink8_A2 280.493
