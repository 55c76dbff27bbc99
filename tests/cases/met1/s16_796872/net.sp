* Case met1/s16_796872: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.59932e-14
c2 net_1 0 4.87905e-14
c3 sink1_A2 0 5.11713e-15
c4 net_2 0 2.7383e-14
c5 sink2_A1 0 3.75742e-15
c6 net_3 0 3.86545e-14
c7 sink3_A 0 8.71375e-15
c8 net_4 0 1.55076e-14
c9 sink4_A 0 3.8613e-15
c10 net_5 0 2.693e-14
c11 sink5_A 0 5.17889e-15
c12 net_6 0 7.86023e-15
c13 sink6_A 0 5.1338e-15
c14 net_7 0 1.24514e-14
c15 sink7_A 0 2.79127e-15
c16 net_8 0 7.35763e-15
c17 sink8_A 0 3.0745e-15
c18 net_9 0 1.53737e-14
c19 sink9_B 0 6.83537e-15
c20 net_10 0 1.70468e-14
c21 sink10_A 0 9.57811e-15
c22 net_11 0 6.95424e-15
c23 sink11_A 0 3.78135e-15
c24 net_12 0 8.88375e-15
c25 sink12_A 0 2.69416e-15
c26 net_13 0 1.18523e-14
c27 sink13_A 0 3.84043e-15
c28 net_14 0 1.29153e-14
c29 sink14_A 0 5.73153e-15
c30 net_15 0 1.0147e-14
c31 sink15_A 0 3.99747e-15
c32 net_16 0 9.74689e-15
c33 sink16_A 0 6.37918e-15
r1 driver_Y net_1 207.426
r2 net_1 sink1_A2 107.829
r3 net_1 net_2 204.652
r4 net_2 sink2_A1 79.1767
r5 net_2 net_3 113.268
r6 net_3 sink3_A 183.617
r7 net_3 net_4 187.96
r8 net_4 sink4_A 81.3657
r9 net_3 net_5 199.26
r10 net_5 sink5_A 109.13
r11 net_4 net_6 57.4518
r12 net_6 sink6_A 108.18
r13 net_1 net_7 203.559
r14 net_7 sink7_A 58.818
r15 net_5 net_8 90.2546
r16 net_8 sink8_A 64.7862
r17 net_2 net_9 179.921
r18 net_9 sink9_B 144.036
r19 net_1 net_10 86.4172
r20 net_10 sink10_A 201.831
r21 net_1 net_11 66.8597
r22 net_11 sink11_A 79.681
r23 net_3 net_12 130.428
r24 net_12 sink12_A 56.7717
r25 net_5 net_13 168.827
r26 net_13 sink13_A 80.9261
r27 net_1 net_14 151.378
r28 net_14 sink14_A 120.776
r29 driver_Y net_15 129.584
r30 net_15 sink15_A 84.2351
r31 net_10 net_16 70.9648
r32 net_16 sink16_A 134.423
