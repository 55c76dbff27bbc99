* Case thesis018/s05_1248436_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.0147e-15
c2 net_1 0 2.67416e-15
c3 sink1_A 0 1.36087e-15
c4 net_2 0 6.27489e-15
c5 sink2_A2 0 3.72781e-15
c6 net_3 0 8.81032e-15
c7 sink3_A 0 3.40783e-15
c8 net_4 0 6.06748e-15
c9 sink4_A2 0 1.97703e-15
c10 net_5 0 6.52874e-15
c11 sink5_A 0 3.68645e-15
r1 driver_Y net_1 2.26404
r2 net_1 sink1_A 2.34608
r3 driver_Y net_2 4.39103
r4 net_2 sink2_A2 6.42655
r5 driver_Y net_3 2.2619
r6 net_3 sink3_A 5.87493
r7 net_3 net_4 7.05172
r8 net_4 sink4_A2 3.40831
r9 driver_Y net_5 4.89997
r10 net_5 sink5_A 6.35525
