* Case met1/s16_804791: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.5627e-15
c2 net_1 0 2.39433e-15
c3 sink1_A 0 4.54138e-16
c4 net_2 0 1.64733e-15
c5 sink2_A 0 4.07685e-16
c6 net_3 0 3.22808e-15
c7 sink3_A 0 6.20108e-16
c8 net_4 0 2.11558e-15
c9 sink4_A 0 8.41647e-16
c10 net_5 0 1.22514e-15
c11 sink5_A 0 8.10756e-16
c12 net_6 0 1.25004e-15
c13 sink6_A 0 4.44104e-16
c14 net_7 0 1.38673e-15
c15 sink7_A 0 8.27078e-16
c16 net_8 0 1.05659e-15
c17 sink8_B 0 3.78061e-16
c18 net_9 0 1.25247e-15
c19 sink9_A 0 5.74118e-16
c20 net_10 0 1.56142e-15
c21 sink10_A 0 5.41293e-16
c22 net_11 0 1.39471e-15
c23 sink11_B 0 6.64078e-16
c24 net_12 0 1.161e-15
c25 sink12_A 0 6.19109e-16
c26 net_13 0 1.1783e-15
c27 sink13_A 0 5.3447e-16
c28 net_14 0 1.06623e-15
c29 sink14_A 0 7.47811e-16
c30 net_15 0 2.16352e-15
c31 sink15_B1 0 8.38334e-16
c32 net_16 0 9.19412e-16
c33 sink16_B1 0 2.53168e-16
r1 driver_Y net_1 15.5798
r2 net_1 sink1_A 9.56966
r3 driver_Y net_2 17.39
r4 net_2 sink2_A 8.59079
r5 driver_Y net_3 13.6295
r6 net_3 sink3_A 13.067
r7 net_3 net_4 12.5501
r8 net_4 sink4_A 17.7353
r9 net_2 net_5 8.73199
r10 net_5 sink5_A 17.0844
r11 net_3 net_6 16.9829
r12 net_6 sink6_A 9.35822
r13 net_3 net_7 11.7931
r14 net_7 sink7_A 17.4283
r15 driver_Y net_8 6.36854
r16 net_8 sink8_B 7.96656
r17 net_4 net_9 14.2944
r18 net_9 sink9_A 12.0979
r19 net_8 net_10 7.92944
r20 net_10 sink10_A 11.4062
r21 driver_Y net_11 15.3961
r22 net_11 sink11_B 13.9935
r23 net_1 net_12 11.4189
r24 net_12 sink12_A 13.0459
r25 net_10 net_13 13.5668
r26 net_13 sink13_A 11.2624
r27 driver_Y net_14 6.70979
r28 net_14 sink14_A 15.758
r29 net_1 net_15 13.8853
r30 net_15 sink15_B1 17.6655
r31 net_15 net_16 14.0392
r32 net_16 sink16_B1 5.33479
