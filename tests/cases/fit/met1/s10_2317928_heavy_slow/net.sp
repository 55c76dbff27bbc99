* Case met1/s10_2317928_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.79961e-15
c2 net_1 0 1.17456e-14
c3 sink1_A 0 4.19101e-15
c4 net_2 0 9.437e-15
c5 sink2_A1 0 4.79038e-15
c6 net_3 0 1.57124e-14
c7 sink3_B1 0 1.52336e-15
c8 net_4 0 7.46827e-15
c9 sink4_A 0 2.39842e-15
c10 net_5 0 5.46456e-15
c11 sink5_B 0 1.90764e-15
c12 net_6 0 1.09799e-14
c13 sink6_A 0 2.44634e-15
c14 net_7 0 6.58333e-15
c15 sink7_A 0 2.36596e-15
c16 net_8 0 5.05549e-15
c17 sink8_A 0 1.42277e-15
c18 net_9 0 6.31126e-15
c19 sink9_A2 0 3.9392e-15
c20 net_10 0 6.78759e-15
c21 sink10_A 0 4.25113e-15
r1 driver_Y net_1 61.2781
r2 net_1 sink1_A 88.3135
r3 net_1 net_2 97.9141
r4 net_2 sink2_A1 100.943
r5 driver_Y net_3 103.076
r6 net_3 sink3_B1 32.1005
r7 net_3 net_4 69.3844
r8 net_4 sink4_A 50.5398
r9 net_4 net_5 37.4481
r10 net_5 sink5_B 40.1981
r11 net_5 net_6 37.5037
r12 net_6 sink6_A 51.5496
r13 net_6 net_7 88.8689
r14 net_7 sink7_A 49.8557
r15 net_3 net_8 76.5492
r16 net_8 sink8_A 29.9807
r17 net_3 net_9 49.9842
r18 net_9 sink9_A2 83.0073
r19 net_6 net_10 53.4486
r20 net_10 sink10_A 89.5804
