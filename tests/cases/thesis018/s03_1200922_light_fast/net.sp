* Case thesis018/s03_1200922_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.14422e-16
c2 net_1 0 2.05946e-15
c3 sink1_B 0 3.91395e-16
c4 net_2 0 8.43874e-16
c5 sink2_A 0 5.55937e-16
c6 net_3 0 1.04106e-15
c7 sink3_A 0 4.75356e-16
r1 driver_Y net_1 1.40402
r2 net_1 sink1_B 0.674745
r3 net_1 net_2 0.49639
r4 net_2 sink2_A 0.958407
r5 net_1 net_3 0.975252
r6 net_3 sink3_A 0.819489
