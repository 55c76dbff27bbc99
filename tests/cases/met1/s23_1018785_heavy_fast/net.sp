* Case met1/s23_1018785_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.94486e-14
c2 net_1 0 6.59894e-14
c3 sink1_A1 0 9.88866e-15
c4 net_2 0 4.49884e-14
c5 sink2_A 0 1.75019e-14
c6 net_3 0 3.7545e-14
c7 sink3_A2 0 1.76249e-14
c8 net_4 0 2.00793e-14
c9 sink4_A 0 5.07233e-15
c10 net_5 0 2.76861e-14
c11 sink5_A 0 1.48439e-14
c12 net_6 0 3.58256e-14
c13 sink6_A 0 4.94053e-15
c14 net_7 0 2.51722e-14
c15 sink7_A 0 9.39334e-15
c16 net_8 0 9.9133e-14
c17 sink8_B1 0 1.77557e-14
c18 net_9 0 1.21045e-14
c19 sink9_A 0 5.05655e-15
c20 net_10 0 2.88323e-14
c21 sink10_A 0 8.78392e-15
c22 net_11 0 2.18862e-14
c23 sink11_B 0 1.06697e-14
c24 net_12 0 2.44893e-14
c25 sink12_A 0 8.05228e-15
c26 net_13 0 2.65026e-14
c27 sink13_A 0 1.13607e-14
c28 net_14 0 2.45221e-14
c29 sink14_B1 0 1.05097e-14
c30 net_15 0 2.36468e-14
c31 sink15_B 0 1.55405e-14
c32 net_16 0 2.46373e-14
c33 sink16_B1 0 1.59171e-14
c34 net_17 0 2.55262e-14
c35 sink17_A2 0 9.4862e-15
c36 net_18 0 3.2264e-14
c37 sink18_A 0 1.72015e-14
c38 net_19 0 1.64915e-14
c39 sink19_A2 0 9.84928e-15
c40 net_20 0 2.74519e-14
c41 sink20_A 0 1.62376e-14
c42 net_21 0 2.9672e-14
c43 sink21_A1 0 5.13342e-15
c44 net_22 0 1.62992e-14
c45 sink22_B 0 5.72924e-15
c46 net_23 0 1.7481e-14
c47 sink23_A1 0 1.1985e-14
r1 driver_Y net_1 330.936
r2 net_1 sink1_A1 208.375
r3 driver_Y net_2 205.058
r4 net_2 sink2_A 368.801
r5 net_2 net_3 103.53
r6 net_3 sink3_A2 371.394
r7 net_3 net_4 316.229
r8 net_4 sink4_A 106.885
r9 net_2 net_5 270.612
r10 net_5 sink5_A 312.793
r11 net_1 net_6 260.279
r12 net_6 sink6_A 104.107
r13 net_6 net_7 96.186
r14 net_7 sink7_A 197.938
r15 net_1 net_8 240.977
r16 net_8 sink8_B1 374.151
r17 net_1 net_9 148.515
r18 net_9 sink9_A 106.552
r19 net_1 net_10 105.063
r20 net_10 sink10_A 185.096
r21 net_1 net_11 96.3913
r22 net_11 sink11_B 224.832
r23 net_8 net_12 346.364
r24 net_12 sink12_A 169.679
r25 net_8 net_13 319.072
r26 net_13 sink13_A 239.394
r27 driver_Y net_14 295.272
r28 net_14 sink14_B1 221.461
r29 net_8 net_15 170.816
r30 net_15 sink15_B 327.471
r31 net_8 net_16 183.752
r32 net_16 sink16_B1 335.408
r33 net_8 net_17 337.997
r34 net_17 sink17_A2 199.894
r35 net_10 net_18 317.399
r36 net_18 sink18_A 362.472
r37 net_11 net_19 139.965
r38 net_19 sink19_A2 207.545
r39 net_7 net_20 236.307
r40 net_20 sink20_A 342.162
r41 net_6 net_21 294.348
r42 net_21 sink21_A1 108.172
r43 net_21 net_22 222.731
r44 net_22 sink22_B 120.727
r45 net_8 net_23 115.813
r46 net_23 sink23_A1 252.549
