* Case met1/s11_678087: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.47209e-16
c2 net_1 0 5.50005e-16
c3 sink1_A 0 2.29122e-16
c4 net_2 0 3.25219e-16
c5 sink2_A 0 1.24021e-16
c6 net_3 0 5.87886e-16
c7 sink3_A1 0 1.75862e-16
c8 net_4 0 9.13613e-16
c9 sink4_A 0 1.01141e-16
c10 net_5 0 3.15896e-16
c11 sink5_A 0 1.43718e-16
c12 net_6 0 4.76617e-16
c13 sink6_A 0 1.08065e-16
c14 net_7 0 4.54715e-16
c15 sink7_A 0 1.49773e-16
c16 net_8 0 5.7272e-16
c17 sink8_A 0 1.74957e-16
c18 net_9 0 3.89197e-16
c19 sink9_A 0 2.0735e-16
c20 net_10 0 2.73543e-16
c21 sink10_A1 0 1.4235e-16
c22 net_11 0 2.8312e-16
c23 sink11_A 0 1.49697e-16
r1 driver_Y net_1 2.52202
r2 net_1 sink1_A 4.82809
r3 net_1 net_2 4.23967
r4 net_2 sink2_A 2.61339
r5 driver_Y net_3 4.13242
r6 net_3 sink3_A1 3.70579
r7 driver_Y net_4 4.87641
r8 net_4 sink4_A 2.13126
r9 net_4 net_5 3.62816
r10 net_5 sink5_A 3.02844
r11 net_4 net_6 4.95466
r12 net_6 sink6_A 2.27716
r13 net_4 net_7 3.66126
r14 net_7 sink7_A 3.15603
r15 net_3 net_8 4.5498
r16 net_8 sink8_A 3.68671
r17 net_8 net_9 3.8319
r18 net_9 sink9_A 4.3693
r19 net_7 net_10 2.76452
r20 net_10 sink10_A1 2.99961
r21 net_6 net_11 2.81151
r22 net_11 sink11_A 3.15442
