* Case met1/s03_2369679_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.47968e-16
c2 net_1 0 2.56942e-16
c3 sink1_B 0 6.35559e-17
c4 net_2 0 2.14008e-16
c5 sink2_A1 0 9.79373e-17
c6 net_3 0 1.72169e-16
c7 sink3_A2 0 1.01516e-16
r1 driver_Y net_1 1.62918
r2 net_1 sink1_B 1.33926
r3 net_1 net_2 2.44586
r4 net_2 sink2_A1 2.06375
r5 driver_Y net_3 1.48881
r6 net_3 sink3_A2 2.13916
