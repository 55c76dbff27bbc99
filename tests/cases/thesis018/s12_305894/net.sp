* Case thesis018/s12_305894: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 9.3065e-15
c2 net_1 0 4.03402e-14
c3 sink1_B 0 1.18724e-14
c4 net_2 0 3.79738e-14
c5 sink2_A 0 1.01951e-14
c6 net_3 0 3.45501e-14
c7 sink3_A 0 3.99286e-15
c8 net_4 0 1.41458e-14
c9 sink4_A 0 1.08464e-14
c10 net_5 0 1.89528e-14
c11 sink5_A 0 6.83275e-15
c12 net_6 0 1.75706e-14
c13 sink6_B 0 1.10864e-14
c14 net_7 0 2.17721e-14
c15 sink7_B 0 5.12528e-15
c16 net_8 0 1.05701e-14
c17 sink8_A1 0 3.27968e-15
c18 net_9 0 1.31318e-14
c19 sink9_B1 0 4.57575e-15
c20 net_10 0 1.81752e-14
c21 sink10_B1 0 8.37352e-15
c22 net_11 0 1.4686e-14
c23 sink11_A 0 8.62378e-15
c24 net_12 0 9.8912e-15
c25 sink12_A 0 5.51023e-15
r1 driver_Y net_1 16.0439
r2 net_1 sink1_B 20.4674
r3 net_1 net_2 15.6277
r4 net_2 sink2_A 17.5758
r5 net_1 net_3 17.4055
r6 net_3 sink3_A 6.88349
r7 net_2 net_4 5.68799
r8 net_4 sink4_A 18.6987
r9 net_2 net_5 10.4435
r10 net_5 sink5_A 11.7793
r11 net_3 net_6 11.1785
r12 net_6 sink6_B 19.1124
r13 net_2 net_7 16.1299
r14 net_7 sink7_B 8.83572
r15 net_7 net_8 12.5683
r16 net_8 sink8_A1 5.654
r17 net_3 net_9 14.7502
r18 net_9 sink9_B1 7.88836
r19 net_3 net_10 9.345
r20 net_10 sink10_B1 14.4355
r21 net_5 net_11 10.451
r22 net_11 sink11_A 14.867
r23 net_10 net_12 7.55257
r24 net_12 sink12_A 9.49936
