* Case thesis018/s12_2140496_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.87873e-15
c2 net_1 0 1.2129e-14
c3 sink1_A 0 3.28739e-15
c4 net_2 0 5.99683e-15
c5 sink2_A 0 2.61611e-15
c6 net_3 0 1.01815e-14
c7 sink3_A1 0 3.11222e-15
c8 net_4 0 4.87031e-15
c9 sink4_A 0 2.45913e-15
c10 net_5 0 6.02624e-15
c11 sink5_A 0 1.03235e-15
c12 net_6 0 4.24842e-15
c13 sink6_A2 0 2.50501e-15
c14 net_7 0 5.74152e-15
c15 sink7_A 0 3.39101e-15
c16 net_8 0 6.20796e-15
c17 sink8_A 0 3.37582e-15
c18 net_9 0 6.42628e-15
c19 sink9_A 0 1.29848e-15
c20 net_10 0 6.31357e-15
c21 sink10_B 0 3.07757e-15
c22 net_11 0 5.94778e-15
c23 sink11_A1 0 1.08851e-15
c24 net_12 0 5.58239e-15
c25 sink12_B1 0 3.14571e-15
r1 driver_Y net_1 3.70217
r2 net_1 sink1_A 5.66729
r3 driver_Y net_2 5.8282
r4 net_2 sink2_A 4.51004
r5 net_1 net_3 1.99424
r6 net_3 sink3_A1 5.36531
r7 net_3 net_4 4.15675
r8 net_4 sink4_A 4.23942
r9 net_3 net_5 3.03051
r10 net_5 sink5_A 1.77972
r11 net_3 net_6 3.00555
r12 net_6 sink6_A2 4.31852
r13 driver_Y net_7 4.05217
r14 net_7 sink7_A 5.84593
r15 net_1 net_8 4.88246
r16 net_8 sink8_A 5.81975
r17 net_1 net_9 4.66364
r18 net_9 sink9_A 2.23851
r19 net_5 net_10 5.57871
r20 net_10 sink10_B 5.30557
r21 net_9 net_11 4.17644
r22 net_11 sink11_A1 1.87654
r23 net_11 net_12 4.2007
r24 net_12 sink12_B1 5.42305
