* Case thesis018/s10_250461: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.60076e-13
c2 net_1 0 6.54123e-14
c3 sink1_A 0 1.83072e-14
c4 net_2 0 1.47652e-13
c5 sink2_B 0 2.19701e-14
c6 net_3 0 1.13837e-13
c7 sink3_B1 0 5.09026e-14
c8 net_4 0 9.9896e-14
c9 sink4_A 0 5.03135e-14
c10 net_5 0 3.79236e-14
c11 sink5_A1 0 1.4217e-14
c12 net_6 0 1.84246e-13
c13 sink6_A2 0 4.98711e-14
c14 net_7 0 5.30563e-14
c15 sink7_A 0 2.73208e-14
c16 net_8 0 4.018e-14
c17 sink8_A 0 1.7491e-14
c18 net_9 0 7.44787e-14
c19 sink9_A 0 3.56054e-14
c20 net_10 0 4.8402e-14
c21 sink10_A 0 2.439e-14
r1 driver_Y net_1 81.2068
r2 net_1 sink1_A 31.5606
r3 driver_Y net_2 67.8829
r4 net_2 sink2_B 37.8753
r5 net_2 net_3 67.6273
r6 net_3 sink3_B1 87.7535
r7 driver_Y net_4 85.4778
r8 net_4 sink4_A 86.738
r9 net_3 net_5 40.869
r10 net_5 sink5_A1 24.5094
r11 net_2 net_6 81.1592
r12 net_6 sink6_A2 85.9753
r13 net_6 net_7 44.3667
r14 net_7 sink7_A 47.0997
r15 net_6 net_8 39.1148
r16 net_8 sink8_A 30.1536
r17 net_6 net_9 67.0155
r18 net_9 sink9_A 61.382
r19 driver_Y net_10 41.3955
r20 net_10 sink10_A 42.0471
