* Case met1/s03_1319707_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.98449e-14
c2 net_1 0 5.95798e-14
c3 sink1_A 0 1.21744e-16
c4 net_2 0 1.91327e-16
c5 sink2_B 0 9.73351e-17
c6 net_3 0 5.35798e-14
c7 sink3_A2 0 1.38727e-14
r1 driver_Y net_1 416.194
r2 net_1 sink1_A 2.5654
r3 driver_Y net_2 1.9806
r4 net_2 sink2_B 2.05106
r5 net_1 net_3 836.712
r6 net_3 sink3_A2 292.328
