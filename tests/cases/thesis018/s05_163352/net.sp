* Case thesis018/s05_163352: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.26552e-16
c2 net_1 0 5.8312e-16
c3 sink1_B1 0 2.27489e-16
c4 net_2 0 9.08081e-16
c5 sink2_B 0 2.13565e-16
c6 net_3 0 6.70362e-16
c7 sink3_A 0 2.71508e-16
c8 net_4 0 3.95507e-16
c9 sink4_B 0 2.48826e-16
c10 net_5 0 4.55537e-16
c11 sink5_A 0 2.42273e-16
r1 driver_Y net_1 0.21817
r2 net_1 sink1_B1 0.392179
r3 net_1 net_2 0.39492
r4 net_2 sink2_B 0.368175
r5 net_2 net_3 0.434732
r6 net_3 sink3_A 0.468067
r7 net_3 net_4 0.25287
r8 net_4 sink4_B 0.428963
r9 net_2 net_5 0.367657
r10 net_5 sink5_A 0.417666
