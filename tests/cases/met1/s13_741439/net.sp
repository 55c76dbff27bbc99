* Case met1/s13_741439: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.10081e-13
c2 net_1 0 1.57913e-13
c3 sink1_A 0 1.94849e-14
c4 net_2 0 4.52661e-14
c5 sink2_A 0 1.0673e-14
c6 net_3 0 9.30711e-14
c7 sink3_A 0 2.8106e-14
c8 net_4 0 7.82505e-14
c9 sink4_A 0 1.61375e-14
c10 net_5 0 5.03709e-14
c11 sink5_A2 0 1.90975e-14
c12 net_6 0 5.60107e-14
c13 sink6_A1 0 1.23766e-14
c14 net_7 0 4.73949e-14
c15 sink7_A1 0 2.07492e-14
c16 net_8 0 3.115e-14
c17 sink8_A2 0 1.3701e-14
c18 net_9 0 4.68458e-14
c19 sink9_A1 0 1.99487e-14
c20 net_10 0 5.41836e-14
c21 sink10_A 0 2.18624e-14
c22 net_11 0 4.97173e-14
c23 sink11_A 0 3.67749e-14
c24 net_12 0 4.42553e-14
c25 sink12_A 0 2.80033e-14
c26 net_13 0 4.73194e-14
c27 sink13_A 0 3.59258e-14
r1 driver_Y net_1 418.887
r2 net_1 sink1_A 410.587
r3 driver_Y net_2 728.95
r4 net_2 sink2_A 224.903
r5 net_1 net_3 687.875
r6 net_3 sink3_A 592.253
r7 net_1 net_4 742.075
r8 net_4 sink4_A 340.051
r9 driver_Y net_5 658.997
r10 net_5 sink5_A2 402.424
r11 net_1 net_6 357.98
r12 net_6 sink6_A1 260.802
r13 net_6 net_7 561.483
r14 net_7 sink7_A1 437.229
r15 net_1 net_8 367.687
r16 net_8 sink8_A2 288.71
r17 net_4 net_9 566.779
r18 net_9 sink9_A1 420.361
r19 net_3 net_10 681.077
r20 net_10 sink10_A 460.687
r21 driver_Y net_11 272.724
r22 net_11 sink11_A 774.924
r23 net_1 net_12 342.464
r24 net_12 sink12_A 590.09
r25 driver_Y net_13 240.088
r26 net_13 sink13_A 757.032
