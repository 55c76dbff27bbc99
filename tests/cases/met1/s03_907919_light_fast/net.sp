* Case met1/s03_907919_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.28786e-16
c2 net_1 0 4.43251e-16
c3 sink1_A 0 1.48717e-16
c4 net_2 0 7.69679e-16
c5 sink2_A 0 2.64329e-16
c6 net_3 0 4.29618e-16
c7 sink3_A1 0 1.5852e-16
r1 driver_Y net_1 6.20644
r2 net_1 sink1_A 3.13379
r3 driver_Y net_2 4.9362
r4 net_2 sink2_A 5.56997
r5 net_2 net_3 5.7126
r6 net_3 sink3_A1 3.34035
