* Case met1/s20_2162675_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.22044e-14
c2 net_1 0 2.83341e-14
c3 sink1_A 0 7.32121e-15
c4 net_2 0 3.70772e-14
c5 sink2_A1 0 8.01849e-15
c6 net_3 0 1.78456e-14
c7 sink3_A 0 8.31487e-15
c8 net_4 0 4.65533e-15
c9 sink4_A 0 2.35689e-15
c10 net_5 0 1.48948e-14
c11 sink5_B 0 5.53526e-15
c12 net_6 0 1.63933e-14
c13 sink6_A 0 3.07077e-15
c14 net_7 0 1.26906e-14
c15 sink7_A1 0 8.12953e-15
c16 net_8 0 1.54554e-14
c17 sink8_A 0 7.19048e-15
c18 net_9 0 2.07956e-14
c19 sink9_B1 0 8.11339e-15
c20 net_10 0 8.49422e-15
c21 sink10_A 0 2.44867e-15
c22 net_11 0 1.48921e-14
c23 sink11_A2 0 5.66752e-15
c24 net_12 0 5.86069e-15
c25 sink12_B1 0 2.29734e-15
c26 net_13 0 1.68247e-14
c27 sink13_A 0 6.90222e-15
c28 net_14 0 1.3588e-14
c29 sink14_A 0 3.88625e-15
c30 net_15 0 2.00991e-14
c31 sink15_A 0 6.00493e-15
c32 net_16 0 1.06265e-14
c33 sink16_B1 0 2.97998e-15
c34 net_17 0 9.37784e-15
c35 sink17_A1 0 4.46944e-15
c36 net_18 0 1.87718e-14
c37 sink18_A 0 4.50071e-15
c38 net_19 0 1.03535e-14
c39 sink19_A 0 2.86623e-15
c40 net_20 0 1.26576e-14
c41 sink20_A 0 5.6528e-15
r1 driver_Y net_1 121.564
r2 net_1 sink1_A 154.274
r3 net_1 net_2 167.879
r4 net_2 sink2_A1 168.967
r5 net_2 net_3 125.745
r6 net_3 sink3_A 175.212
r7 net_2 net_4 48.433
r8 net_4 sink4_A 49.6646
r9 driver_Y net_5 57.1806
r10 net_5 sink5_B 116.64
r11 net_1 net_6 153.342
r12 net_6 sink6_A 64.7076
r13 net_2 net_7 96.1108
r14 net_7 sink7_A1 171.306
r15 net_2 net_8 174.159
r16 net_8 sink8_A 151.519
r17 driver_Y net_9 128.019
r18 net_9 sink9_B1 170.966
r19 net_6 net_10 127.393
r20 net_10 sink10_A 51.5986
r21 net_5 net_11 140.046
r22 net_11 sink11_A2 119.427
r23 net_3 net_12 75.0873
r24 net_12 sink12_B1 48.4097
r25 net_11 net_13 54.3358
r26 net_13 sink13_A 145.444
r27 net_13 net_14 51.3207
r28 net_14 sink14_A 81.8916
r29 net_9 net_15 139.223
r30 net_15 sink15_A 126.537
r31 driver_Y net_16 161.129
r32 net_16 sink16_B1 62.7946
r33 net_13 net_17 103.43
r34 net_17 sink17_A1 94.1806
r35 net_14 net_18 153.116
r36 net_18 sink18_A 94.8396
r37 net_15 net_19 157.772
r38 net_19 sink19_A 60.3976
r39 net_18 net_20 147.605
r40 net_20 sink20_A 119.117
