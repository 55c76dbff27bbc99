* Case met1/s12_955433_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.23744e-14
c2 net_1 0 1.35975e-14
c3 sink1_A 0 4.54662e-15
c4 net_2 0 9.43271e-15
c5 sink2_A 0 4.0393e-15
c6 net_3 0 5.82591e-15
c7 sink3_A 0 2.08097e-15
c8 net_4 0 9.79137e-15
c9 sink4_A 0 2.09369e-15
c10 net_5 0 1.00146e-14
c11 sink5_A2 0 4.776e-15
c12 net_6 0 1.69381e-14
c13 sink6_B1 0 3.65308e-15
c14 net_7 0 1.16685e-14
c15 sink7_A1 0 3.99367e-15
c16 net_8 0 1.13948e-14
c17 sink8_A 0 5.42206e-15
c18 net_9 0 5.40615e-15
c19 sink9_A 0 1.52617e-15
c20 net_10 0 6.30538e-15
c21 sink10_A 0 3.45202e-15
c22 net_11 0 7.14053e-15
c23 sink11_A 0 3.01688e-15
c24 net_12 0 6.81225e-15
c25 sink12_A1 0 4.97102e-15
r1 driver_Y net_1 55.3371
r2 net_1 sink1_A 95.807
r3 driver_Y net_2 74.6855
r4 net_2 sink2_A 85.1166
r5 driver_Y net_3 78.9137
r6 net_3 sink3_A 43.8505
r7 driver_Y net_4 51.8188
r8 net_4 sink4_A 44.1184
r9 net_4 net_5 110.388
r10 net_5 sink5_A2 100.64
r11 net_1 net_6 96.5849
r12 net_6 sink6_B1 76.9781
r13 net_6 net_7 101.599
r14 net_7 sink7_A1 84.155
r15 net_2 net_8 38.9651
r16 net_8 sink8_A 114.254
r17 net_6 net_9 81.7593
r18 net_9 sink9_A 32.1597
r19 net_7 net_10 60.1263
r20 net_10 sink10_A 72.7413
r21 net_8 net_11 86.894
r22 net_11 sink11_A 63.5721
r23 net_1 net_12 38.7987
r24 net_12 sink12_A1 104.75
