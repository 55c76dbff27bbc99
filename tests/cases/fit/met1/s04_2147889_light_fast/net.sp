* Case met1/s04_2147889_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.77846e-15
c2 net_1 0 1.38866e-15
c3 sink1_B 0 6.4219e-16
c4 net_2 0 1.13796e-15
c5 sink2_A 0 2.65724e-16
c6 net_3 0 9.70174e-16
c7 sink3_B 0 3.59057e-16
c8 net_4 0 1.17245e-15
c9 sink4_A2 0 7.21088e-16
r1 driver_Y net_1 15.7297
r2 net_1 sink1_B 13.5323
r3 driver_Y net_2 8.86875
r4 net_2 sink2_A 5.59937
r5 driver_Y net_3 12.8775
r6 net_3 sink3_B 7.56609
r7 net_2 net_4 9.51106
r8 net_4 sink4_A2 15.1949
