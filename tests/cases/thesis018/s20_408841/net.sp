* Case thesis018/s20_408841: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 5.48178e-15
c2 net_1 0 4.15781e-14
c3 sink1_A 0 9.55644e-15
c4 net_2 0 2.33026e-14
c5 sink2_A 0 1.31017e-14
c6 net_3 0 3.87676e-14
c7 sink3_B1 0 7.2391e-15
c8 net_4 0 3.29589e-14
c9 sink4_A 0 5.67304e-15
c10 net_5 0 2.84812e-14
c11 sink5_A 0 1.41256e-14
c12 net_6 0 4.13875e-14
c13 sink6_A1 0 1.11404e-14
c14 net_7 0 2.83668e-14
c15 sink7_A1 0 5.59467e-15
c16 net_8 0 1.72279e-14
c17 sink8_A 0 1.06109e-14
c18 net_9 0 4.50182e-14
c19 sink9_A2 0 1.1711e-14
c20 net_10 0 2.53244e-14
c21 sink10_A 0 1.36024e-14
c22 net_11 0 1.9325e-14
c23 sink11_A1 0 7.18446e-15
c24 net_12 0 2.38105e-14
c25 sink12_A1 0 1.062e-14
c26 net_13 0 3.06548e-14
c27 sink13_A 0 4.29574e-15
c28 net_14 0 1.20168e-14
c29 sink14_A 0 4.04586e-15
c30 net_15 0 1.75515e-14
c31 sink15_A 0 8.99891e-15
c32 net_16 0 1.34656e-14
c33 sink16_A 0 7.81622e-15
c34 net_17 0 1.21513e-14
c35 sink17_A 0 5.77673e-15
c36 net_18 0 1.98047e-14
c37 sink18_A 0 9.10696e-15
c38 net_19 0 2.33222e-14
c39 sink19_A2 0 1.17876e-14
c40 net_20 0 9.30659e-15
c41 sink20_A 0 5.3817e-15
r1 driver_Y net_1 9.45031
r2 net_1 sink1_A 16.4748
r3 net_1 net_2 6.57883
r4 net_2 sink2_A 22.5867
r5 net_1 net_3 15.4385
r6 net_3 sink3_B1 12.4798
r7 net_1 net_4 23.736
r8 net_4 sink4_A 9.78003
r9 net_2 net_5 11.0069
r10 net_5 sink5_A 24.3519
r11 net_4 net_6 11.0066
r12 net_6 sink6_A1 19.2055
r13 net_3 net_7 16.5182
r14 net_7 sink7_A1 9.64493
r15 net_3 net_8 11.4074
r16 net_8 sink8_A 18.2926
r17 net_4 net_9 12.2969
r18 net_9 sink9_A2 20.1892
r19 net_6 net_10 20.2082
r20 net_10 sink10_A 23.4498
r21 net_6 net_11 20.9297
r22 net_11 sink11_A1 12.3856
r23 net_7 net_12 22.7397
r24 net_12 sink12_A1 18.3084
r25 net_9 net_13 17.2601
r26 net_13 sink13_A 7.40563
r27 net_5 net_14 13.7414
r28 net_14 sink14_A 6.97486
r29 net_9 net_15 14.7443
r30 net_15 sink15_A 15.5137
r31 net_13 net_16 9.7392
r32 net_16 sink16_A 13.4748
r33 net_3 net_17 10.9894
r34 net_17 sink17_A 9.95878
r35 net_13 net_18 18.4423
r36 net_18 sink18_A 15.6999
r37 net_9 net_19 13.1187
r38 net_19 sink19_A2 20.3213
r39 net_19 net_20 6.76632
r40 net_20 sink20_A 9.27777
