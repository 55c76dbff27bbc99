* Case thesis018/s07_202947: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.90481e-16
c2 net_1 0 3.808e-16
c3 sink1_A 0 1.37757e-16
c4 net_2 0 4.79659e-16
c5 sink2_A2 0 1.41232e-16
c6 net_3 0 3.06418e-16
c7 sink3_A1 0 1.2201e-16
c8 net_4 0 4.33294e-16
c9 sink4_A 0 1.58907e-16
c10 net_5 0 3.94199e-16
c11 sink5_A 0 1.90915e-16
c12 net_6 0 3.31656e-16
c13 sink6_B 0 1.48849e-16
c14 net_7 0 3.70722e-16
c15 sink7_B 0 1.80969e-16
r1 driver_Y net_1 0.162688
r2 net_1 sink1_A 0.237486
r3 net_1 net_2 0.256306
r4 net_2 sink2_A2 0.243477
r5 driver_Y net_3 0.160031
r6 net_3 sink3_A1 0.210339
r7 net_3 net_4 0.157878
r8 net_4 sink4_A 0.273948
r9 driver_Y net_5 0.350451
r10 net_5 sink5_A 0.329128
r11 net_4 net_6 0.315151
r12 net_6 sink6_B 0.256607
r13 net_2 net_7 0.327125
r14 net_7 sink7_B 0.311981
