* Case met1/s05_543464: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.66773e-15
c2 net_1 0 2.84008e-15
c3 sink1_A 0 1.23984e-15
c4 net_2 0 1.79362e-15
c5 sink2_A 0 9.68614e-16
c6 net_3 0 3.33397e-15
c7 sink3_A2 0 6.6244e-16
c8 net_4 0 1.45508e-15
c9 sink4_A2 0 5.67655e-16
c10 net_5 0 1.90751e-15
c11 sink5_A 0 1.01591e-15
r1 driver_Y net_1 16.3357
r2 net_1 sink1_A 26.1261
r3 net_1 net_2 17.3847
r4 net_2 sink2_A 20.4108
r5 driver_Y net_3 18.8069
r6 net_3 sink3_A2 13.959
r7 net_3 net_4 18.6998
r8 net_4 sink4_A2 11.9617
r9 net_3 net_5 18.788
r10 net_5 sink5_A 21.4073
