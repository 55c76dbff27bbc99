* Case thesis018/s12_313813: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.87139e-15
c2 net_1 0 2.05593e-14
c3 sink1_A 0 4.47575e-15
c4 net_2 0 1.21944e-14
c5 sink2_A1 0 4.18025e-15
c6 net_3 0 1.24432e-14
c7 sink3_A 0 5.55341e-15
c8 net_4 0 3.85938e-15
c9 sink4_A 0 2.14478e-15
c10 net_5 0 5.61378e-15
c11 sink5_A 0 3.3028e-15
c12 net_6 0 4.72884e-15
c13 sink6_A 0 1.54644e-15
c14 net_7 0 3.16916e-15
c15 sink7_B 0 1.66655e-15
c16 net_8 0 1.27731e-14
c17 sink8_A 0 5.0226e-15
c18 net_9 0 1.0314e-14
c19 sink9_A2 0 4.68913e-15
c20 net_10 0 6.17139e-15
c21 sink10_B1 0 3.9488e-15
c22 net_11 0 9.19101e-15
c23 sink11_B 0 3.84122e-15
c24 net_12 0 4.83248e-15
c25 sink12_A1 0 3.27996e-15
r1 driver_Y net_1 2.53532
r2 net_1 sink1_A 7.71597
r3 net_1 net_2 6.17705
r4 net_2 sink2_A1 7.20654
r5 net_2 net_3 3.65488
r6 net_3 sink3_A 9.5738
r7 net_3 net_4 2.95589
r8 net_4 sink4_A 3.69749
r9 net_2 net_5 3.984
r10 net_5 sink5_A 5.69387
r11 net_1 net_6 5.4863
r12 net_6 sink6_A 2.66598
r13 net_3 net_7 2.59042
r14 net_7 sink7_B 2.87304
r15 driver_Y net_8 4.13876
r16 net_8 sink8_A 8.65871
r17 net_1 net_9 9.69691
r18 net_9 sink9_A2 8.08382
r19 net_1 net_10 3.83163
r20 net_10 sink10_B1 6.80753
r21 net_8 net_11 9.22277
r22 net_11 sink11_B 6.62207
r23 net_3 net_12 2.67647
r24 net_12 sink12_A1 5.65449
