* Case met1/s12_717682: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.10844e-15
c2 net_1 0 4.51392e-15
c3 sink1_A 0 1.04257e-15
c4 net_2 0 3.98353e-15
c5 sink2_A 0 9.97049e-16
c6 net_3 0 1.65238e-15
c7 sink3_B1 0 6.75404e-16
c8 net_4 0 2.52179e-15
c9 sink4_A 0 9.82365e-16
c10 net_5 0 1.05846e-15
c11 sink5_A 0 4.78327e-16
c12 net_6 0 3.45594e-15
c13 sink6_A 0 1.1422e-15
c14 net_7 0 1.48546e-15
c15 sink7_B1 0 8.64686e-16
c16 net_8 0 1.70864e-15
c17 sink8_A2 0 1.08766e-15
c18 net_9 0 1.05892e-15
c19 sink9_A 0 6.11073e-16
c20 net_10 0 2.41996e-15
c21 sink10_A 0 6.37381e-16
c22 net_11 0 1.17645e-15
c23 sink11_A2 0 8.27992e-16
c24 net_12 0 1.46693e-15
c25 sink12_A2 0 7.26553e-16
r1 driver_Y net_1 11.1326
r2 net_1 sink1_A 21.9692
r3 net_1 net_2 22.0756
r4 net_2 sink2_A 21.0099
r5 net_1 net_3 20.5869
r6 net_3 sink3_B1 14.2322
r7 net_1 net_4 19.3536
r8 net_4 sink4_A 20.7005
r9 driver_Y net_5 12.2246
r10 net_5 sink5_A 10.0794
r11 net_2 net_6 18.8946
r12 net_6 sink6_A 24.0685
r13 net_6 net_7 13.081
r14 net_7 sink7_B1 18.2208
r15 net_4 net_8 13.0854
r16 net_8 sink8_A2 22.9192
r17 net_6 net_9 9.43714
r18 net_9 sink9_A 12.8766
r19 net_2 net_10 21.9613
r20 net_10 sink10_A 13.431
r21 net_6 net_11 7.34275
r22 net_11 sink11_A2 17.4476
r23 net_10 net_12 15.6013
r24 net_12 sink12_A2 15.31
