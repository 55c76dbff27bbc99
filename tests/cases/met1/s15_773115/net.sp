* Case met1/s15_773115: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.69945e-14
c2 net_1 0 6.31331e-14
c3 sink1_A2 0 1.69572e-14
c4 net_2 0 4.56357e-14
c5 sink2_A2 0 9.35733e-15
c6 net_3 0 7.10765e-14
c7 sink3_A 0 1.69972e-14
c8 net_4 0 4.04117e-14
c9 sink4_A 0 1.04236e-14
c10 net_5 0 4.33014e-14
c11 sink5_B 0 1.536e-14
c12 net_6 0 2.97767e-14
c13 sink6_B1 0 1.31291e-14
c14 net_7 0 2.52415e-14
c15 sink7_A 0 1.0233e-14
c16 net_8 0 3.3693e-14
c17 sink8_A 0 8.03388e-15
c18 net_9 0 3.91792e-14
c19 sink9_A 0 1.38298e-14
c20 net_10 0 4.07027e-14
c21 sink10_A 0 1.39539e-14
c22 net_11 0 1.53383e-14
c23 sink11_B 0 8.18813e-15
c24 net_12 0 3.12231e-14
c25 sink12_A1 0 1.30336e-14
c26 net_13 0 1.91e-14
c27 sink13_A 0 7.82877e-15
c28 net_14 0 2.6265e-14
c29 sink14_B1 0 8.24051e-15
c30 net_15 0 1.31821e-14
c31 sink15_A 0 7.26668e-15
r1 driver_Y net_1 401.983
r2 net_1 sink1_A2 357.325
r3 net_1 net_2 220.239
r4 net_2 sink2_A2 197.179
r5 driver_Y net_3 377.569
r6 net_3 sink3_A 358.166
r7 net_2 net_4 252.096
r8 net_4 sink4_A 219.648
r9 net_2 net_5 292.127
r10 net_5 sink5_B 323.668
r11 net_1 net_6 350.8
r12 net_6 sink6_B1 276.658
r13 net_3 net_7 191.611
r14 net_7 sink7_A 215.63
r15 net_3 net_8 157.403
r16 net_8 sink8_A 169.291
r17 net_5 net_9 296.658
r18 net_9 sink9_A 291.424
r19 net_3 net_10 412.984
r20 net_10 sink10_A 294.038
r21 net_10 net_11 150.67
r22 net_11 sink11_B 172.541
r23 net_8 net_12 383.29
r24 net_12 sink12_A1 274.646
r25 net_9 net_13 237.508
r26 net_13 sink13_A 164.969
r27 net_4 net_14 379.815
r28 net_14 sink14_B1 173.645
r29 net_7 net_15 124.651
r30 net_15 sink15_A 153.124
