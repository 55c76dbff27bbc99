* Case thesis018/s03_2414037_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.19093e-17
c2 net_1 0 2.12864e-16
c3 sink1_A 0 5.22274e-17
c4 net_2 0 1.09165e-16
c5 sink2_A1 0 5.48136e-17
c6 net_3 0 1.10244e-16
c7 sink3_B 0 5.58679e-17
r1 driver_Y net_1 0.0894891
r2 net_1 sink1_A 0.0900373
r3 net_1 net_2 0.0936986
r4 net_2 sink2_A1 0.0944959
r5 net_1 net_3 0.0937418
r6 net_3 sink3_B 0.0963134
