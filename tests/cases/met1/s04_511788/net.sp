* Case met1/s04_511788: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.79695e-15
c2 net_1 0 2.39598e-15
c3 sink1_A 0 1.27126e-15
c4 net_2 0 2.0234e-15
c5 sink2_A1 0 7.54583e-16
c6 net_3 0 2.35339e-15
c7 sink3_B 0 1.60089e-15
c8 net_4 0 1.74711e-15
c9 sink4_A2 0 5.58559e-16
r1 driver_Y net_1 12.8203
r2 net_1 sink1_A 26.7881
r3 net_1 net_2 10.88
r4 net_2 sink2_A1 15.9007
r5 net_2 net_3 15.8567
r6 net_3 sink3_B 33.7342
r7 driver_Y net_4 25.0452
r8 net_4 sink4_A2 11.77
