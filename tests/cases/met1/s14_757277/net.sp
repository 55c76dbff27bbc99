* Case met1/s14_757277: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.29094e-14
c2 net_1 0 6.51013e-15
c3 sink1_A 0 2.39187e-15
c4 net_2 0 6.38516e-15
c5 sink2_A 0 1.22648e-15
c6 net_3 0 3.3782e-15
c7 sink3_A 0 1.29691e-15
c8 net_4 0 4.40893e-15
c9 sink4_A 0 1.94631e-15
c10 net_5 0 5.65681e-15
c11 sink5_A1 0 2.28373e-15
c12 net_6 0 2.75998e-15
c13 sink6_A2 0 8.40998e-16
c14 net_7 0 4.84558e-15
c15 sink7_B 0 1.47306e-15
c16 net_8 0 6.96501e-15
c17 sink8_A 0 1.50002e-15
c18 net_9 0 4.22982e-15
c19 sink9_A 0 1.41559e-15
c20 net_10 0 3.8897e-15
c21 sink10_A 0 1.32683e-15
c22 net_11 0 3.03514e-15
c23 sink11_A 0 2.06139e-15
c24 net_12 0 1.862e-15
c25 sink12_B1 0 8.96821e-16
c26 net_13 0 3.34378e-15
c27 sink13_B 0 1.70915e-15
c28 net_14 0 4.33558e-15
c29 sink14_A 0 2.78642e-15
r1 driver_Y net_1 42.9231
r2 net_1 sink1_A 50.4018
r3 driver_Y net_2 54.6874
r4 net_2 sink2_A 25.8446
r5 net_1 net_3 43.8572
r6 net_3 sink3_A 27.3287
r7 driver_Y net_4 51.8925
r8 net_4 sink4_A 41.0129
r9 net_2 net_5 54.0168
r10 net_5 sink5_A1 48.123
r11 driver_Y net_6 20.0985
r12 net_6 sink6_A2 17.7216
r13 net_5 net_7 17.061
r14 net_7 sink7_B 31.0405
r15 driver_Y net_8 35.3382
r16 net_8 sink8_A 31.6085
r17 net_8 net_9 59.3018
r18 net_9 sink9_A 29.8295
r19 net_7 net_10 54.0051
r20 net_10 sink10_A 27.9592
r21 net_8 net_11 20.519
r22 net_11 sink11_A 43.4378
r23 net_6 net_12 20.3384
r24 net_12 sink12_B1 18.8979
r25 driver_Y net_13 34.4451
r26 net_13 sink13_B 36.0155
r27 driver_Y net_14 32.6441
r28 net_14 sink14_A 58.7159
