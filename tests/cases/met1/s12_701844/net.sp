* Case met1/s12_701844: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.00176e-15
c2 net_1 0 1.32108e-14
c3 sink1_A 0 1.94097e-15
c4 net_2 0 6.77712e-15
c5 sink2_A 0 1.20028e-15
c6 net_3 0 6.23719e-15
c7 sink3_A2 0 2.63574e-15
c8 net_4 0 4.01772e-15
c9 sink4_A 0 1.45832e-15
c10 net_5 0 6.50869e-15
c11 sink5_A 0 1.30258e-15
c12 net_6 0 5.34416e-15
c13 sink6_B1 0 2.8138e-15
c14 net_7 0 3.77888e-15
c15 sink7_A 0 9.50788e-16
c16 net_8 0 5.67343e-15
c17 sink8_A 0 1.58689e-15
c18 net_9 0 3.19446e-15
c19 sink9_B 0 1.27641e-15
c20 net_10 0 2.87237e-15
c21 sink10_B 0 1.88586e-15
c22 net_11 0 5.8123e-15
c23 sink11_A 0 2.74389e-15
c24 net_12 0 4.1639e-15
c25 sink12_A 0 1.3326e-15
r1 driver_Y net_1 53.8463
r2 net_1 sink1_A 40.9003
r3 net_1 net_2 30.2331
r4 net_2 sink2_A 25.2925
r5 net_2 net_3 21.9583
r6 net_3 sink3_A2 55.5407
r7 net_3 net_4 53.9319
r8 net_4 sink4_A 30.7299
r9 driver_Y net_5 50.1098
r10 net_5 sink5_A 27.4482
r11 net_1 net_6 53.3201
r12 net_6 sink6_B1 59.2927
r13 net_5 net_7 59.5939
r14 net_7 sink7_A 20.0351
r15 net_2 net_8 65.3244
r16 net_8 sink8_A 33.4392
r17 net_1 net_9 40.4175
r18 net_9 sink9_B 26.8966
r19 net_8 net_10 20.7878
r20 net_10 sink10_B 39.7391
r21 driver_Y net_11 64.658
r22 net_11 sink11_A 57.8195
r23 net_1 net_12 59.6615
r24 net_12 sink12_A 28.0806
