* Case met1/s05_1082137_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.73055e-15
c2 net_1 0 7.37571e-15
c3 sink1_B1 0 2.75631e-15
c4 net_2 0 6.51295e-15
c5 sink2_A 0 1.31196e-15
c6 net_3 0 6.84325e-15
c7 sink3_A 0 2.09145e-15
c8 net_4 0 3.52801e-15
c9 sink4_A 0 2.00767e-15
c10 net_5 0 2.19285e-15
c11 sink5_A2 0 1.27353e-15
r1 driver_Y net_1 36.4664
r2 net_1 sink1_B1 58.0813
r3 net_1 net_2 60.8742
r4 net_2 sink2_A 27.6457
r5 net_2 net_3 48.7217
r6 net_3 sink3_A 44.0713
r7 net_3 net_4 32.0367
r8 net_4 sink4_A 42.3059
r9 net_3 net_5 19.372
r10 net_5 sink5_A2 26.836
