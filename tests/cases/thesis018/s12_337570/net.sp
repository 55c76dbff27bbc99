* Case thesis018/s12_337570: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.0844e-15
c2 net_1 0 2.23289e-14
c3 sink1_A 0 8.12388e-15
c4 net_2 0 5.69931e-15
c5 sink2_A1 0 3.46552e-15
c6 net_3 0 3.42204e-14
c7 sink3_A 0 6.08901e-15
c8 net_4 0 5.66349e-15
c9 sink4_A 0 2.39606e-15
c10 net_5 0 3.58064e-14
c11 sink5_A 0 5.38608e-15
c12 net_6 0 1.68444e-14
c13 sink6_A2 0 4.65379e-15
c14 net_7 0 1.36401e-14
c15 sink7_A 0 5.46651e-15
c16 net_8 0 9.63614e-15
c17 sink8_A 0 4.35571e-15
c18 net_9 0 8.97371e-15
c19 sink9_A 0 5.94351e-15
c20 net_10 0 1.4293e-14
c21 sink10_A2 0 6.02077e-15
c22 net_11 0 1.15924e-14
c23 sink11_A 0 4.80412e-15
c24 net_12 0 1.45328e-14
c25 sink12_B1 0 8.14303e-15
r1 driver_Y net_1 13.9371
r2 net_1 sink1_A 14.0052
r3 net_1 net_2 3.85093
r4 net_2 sink2_A1 5.97438
r5 net_1 net_3 6.70064
r6 net_3 sink3_A 10.4971
r7 net_3 net_4 5.63289
r8 net_4 sink4_A 4.13068
r9 net_3 net_5 12.7994
r10 net_5 sink5_A 9.28532
r11 net_5 net_6 9.31324
r12 net_6 sink6_A2 8.02289
r13 net_5 net_7 14.0908
r14 net_7 sink7_A 9.42398
r15 net_3 net_8 9.10321
r16 net_8 sink8_A 7.50902
r17 net_5 net_9 5.2239
r18 net_9 sink9_A 10.2463
r19 net_3 net_10 14.2609
r20 net_10 sink10_A2 10.3795
r21 net_6 net_11 11.7027
r22 net_11 sink11_A 8.28205
r23 net_5 net_12 11.0157
r24 net_12 sink12_B1 14.0382
