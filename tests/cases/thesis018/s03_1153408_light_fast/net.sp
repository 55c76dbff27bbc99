* Case thesis018/s03_1153408_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.70852e-16
c2 net_1 0 3.96203e-16
c3 sink1_A1 0 1.07762e-16
c4 net_2 0 3.86836e-16
c5 sink2_A 0 1.79655e-16
c6 net_3 0 2.44799e-16
c7 sink3_A1 0 1.55205e-16
r1 driver_Y net_1 0.294541
r2 net_1 sink1_A1 0.185777
r3 net_1 net_2 0.202716
r4 net_2 sink2_A 0.309716
r5 net_2 net_3 0.154454
r6 net_3 sink3_A1 0.267566
