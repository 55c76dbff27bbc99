* Case met1/s13_725601: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.90717e-15
c2 net_1 0 2.69906e-15
c3 sink1_B1 0 1.05622e-15
c4 net_2 0 3.14579e-15
c5 sink2_B1 0 6.87503e-16
c6 net_3 0 1.61698e-15
c7 sink3_B1 0 4.67101e-16
c8 net_4 0 3.68892e-15
c9 sink4_A 0 5.91956e-16
c10 net_5 0 1.60529e-15
c11 sink5_A 0 4.89666e-16
c12 net_6 0 2.67879e-15
c13 sink6_B 0 8.62701e-16
c14 net_7 0 2.05138e-15
c15 sink7_B1 0 1.14547e-15
c16 net_8 0 3.29518e-15
c17 sink8_A 0 1.35183e-15
c18 net_9 0 1.94983e-15
c19 sink9_A 0 7.67734e-16
c20 net_10 0 1.96683e-15
c21 sink10_A 0 9.4654e-16
c22 net_11 0 1.81043e-15
c23 sink11_A 0 1.04257e-15
c24 net_12 0 1.83221e-15
c25 sink12_A 0 1.07505e-15
c26 net_13 0 1.6018e-15
c27 sink13_B 0 1.1903e-15
r1 driver_Y net_1 23.2277
r2 net_1 sink1_B1 22.2569
r3 net_1 net_2 11.3904
r4 net_2 sink2_B1 14.4872
r5 net_2 net_3 24.2304
r6 net_3 sink3_B1 9.84282
r7 driver_Y net_4 11.8818
r8 net_4 sink4_A 12.4738
r9 net_4 net_5 23.5086
r10 net_5 sink5_A 10.3183
r11 driver_Y net_6 22.3136
r12 net_6 sink6_B 18.1789
r13 net_4 net_7 10.4182
r14 net_7 sink7_B1 24.1376
r15 net_4 net_8 19.451
r16 net_8 sink8_A 28.4858
r17 driver_Y net_9 24.9092
r18 net_9 sink9_A 16.1778
r19 net_8 net_10 21.4997
r20 net_10 sink10_A 19.9456
r21 net_2 net_11 16.1804
r22 net_11 sink11_A 21.9692
r23 net_6 net_12 15.9551
r24 net_12 sink12_A 22.6535
r25 net_7 net_13 8.67118
r26 net_13 sink13_B 25.0821
