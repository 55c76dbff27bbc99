* Case thesis018/s07_242542: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.7715e-15
c2 net_1 0 3.19694e-15
c3 sink1_A 0 5.50511e-16
c4 net_2 0 3.86117e-15
c5 sink2_A 0 7.82222e-16
c6 net_3 0 2.93305e-15
c7 sink3_B1 0 1.69885e-15
c8 net_4 0 1.45348e-15
c9 sink4_A 0 9.55285e-16
c10 net_5 0 3.38722e-15
c11 sink5_A2 0 1.54804e-15
c12 net_6 0 1.60466e-15
c13 sink6_A 0 7.06335e-16
c14 net_7 0 1.06424e-15
c15 sink7_A 0 5.33475e-16
r1 driver_Y net_1 1.7352
r2 net_1 sink1_A 0.949053
r3 net_1 net_2 2.82711
r4 net_2 sink2_A 1.34851
r5 driver_Y net_3 2.12771
r6 net_3 sink3_B1 2.92873
r7 net_2 net_4 0.858864
r8 net_4 sink4_A 1.64686
r9 net_2 net_5 1.62198
r10 net_5 sink5_A2 2.66874
r11 net_5 net_6 1.54867
r12 net_6 sink6_A 1.21769
r13 driver_Y net_7 0.915011
r14 net_7 sink7_A 0.919683
