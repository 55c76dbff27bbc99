* Case met1/s17_836467: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.65945e-15
c2 net_1 0 4.64611e-14
c3 sink1_A 0 1.23885e-14
c4 net_2 0 6.20492e-14
c5 sink2_B1 0 1.40922e-14
c6 net_3 0 5.32736e-14
c7 sink3_A1 0 7.25973e-15
c8 net_4 0 4.11583e-14
c9 sink4_A 0 7.80205e-15
c10 net_5 0 3.79373e-14
c11 sink5_A 0 7.51804e-15
c12 net_6 0 4.73826e-14
c13 sink6_A 0 1.23583e-14
c14 net_7 0 3.16245e-14
c15 sink7_B1 0 1.3702e-14
c16 net_8 0 1.88456e-14
c17 sink8_A 0 9.61095e-15
c18 net_9 0 2.01161e-14
c19 sink9_A1 0 1.28079e-14
c20 net_10 0 2.60756e-14
c21 sink10_A2 0 1.37568e-14
c22 net_11 0 1.50257e-14
c23 sink11_B 0 4.57454e-15
c24 net_12 0 2.16379e-14
c25 sink12_A 0 1.25069e-14
c26 net_13 0 1.59743e-14
c27 sink13_A 0 9.92335e-15
c28 net_14 0 1.65039e-14
c29 sink14_B1 0 6.11764e-15
c30 net_15 0 9.69064e-15
c31 sink15_A1 0 4.70098e-15
c32 net_16 0 2.13644e-14
c33 sink16_A 0 1.15366e-14
c34 net_17 0 2.14221e-14
c35 sink17_A 0 6.51231e-15
r1 driver_Y net_1 98.1846
r2 net_1 sink1_A 261.053
r3 net_1 net_2 293.387
r4 net_2 sink2_B1 296.953
r5 net_1 net_3 221.267
r6 net_3 sink3_A1 152.978
r7 net_2 net_4 272.13
r8 net_4 sink4_A 164.406
r9 net_2 net_5 226.177
r10 net_5 sink5_A 158.421
r11 net_3 net_6 296.351
r12 net_6 sink6_A 260.415
r13 net_4 net_7 223.665
r14 net_7 sink7_B1 288.731
r15 net_5 net_8 194.594
r16 net_8 sink8_A 202.523
r17 net_7 net_9 154
r18 net_9 sink9_A1 269.89
r19 net_3 net_10 259.584
r20 net_10 sink10_A2 289.884
r21 net_5 net_11 220.227
r22 net_11 sink11_B 96.3954
r23 net_3 net_12 192.409
r24 net_12 sink12_A 263.548
r25 net_6 net_13 127.507
r26 net_13 sink13_A 209.106
r27 net_2 net_14 218.861
r28 net_14 sink14_B1 128.912
r29 net_1 net_15 105.143
r30 net_15 sink15_A1 99.0596
r31 net_4 net_16 207.092
r32 net_16 sink16_A 243.102
r33 net_6 net_17 314.18
r34 net_17 sink17_A 137.228
