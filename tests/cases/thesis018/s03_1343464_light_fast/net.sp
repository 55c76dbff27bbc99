* Case thesis018/s03_1343464_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.32489e-16
c2 net_1 0 1.42383e-16
c3 sink1_B 0 6.70516e-17
c4 net_2 0 1.88563e-16
c5 sink2_A2 0 1.03978e-16
c6 net_3 0 1.40035e-16
c7 sink3_A1 0 6.74618e-17
r1 driver_Y net_1 0.129868
r2 net_1 sink1_B 0.115594
r3 driver_Y net_2 0.145819
r4 net_2 sink2_A2 0.179254
r5 driver_Y net_3 0.125112
r6 net_3 sink3_A1 0.116301
