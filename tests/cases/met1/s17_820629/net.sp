* Case met1/s17_820629: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.85511e-15
c2 net_1 0 1.23482e-15
c3 sink1_A1 0 3.89046e-16
c4 net_2 0 5.78844e-16
c5 sink2_B 0 2.86368e-16
c6 net_3 0 9.46358e-16
c7 sink3_B 0 4.45698e-16
c8 net_4 0 4.33575e-16
c9 sink4_A 0 2.38823e-16
c10 net_5 0 8.09927e-16
c11 sink5_A 0 3.14135e-16
c12 net_6 0 2.72827e-15
c13 sink6_A 0 5.32186e-16
c14 net_7 0 1.48047e-15
c15 sink7_A 0 4.02465e-16
c16 net_8 0 1.74286e-15
c17 sink8_A 0 3.96229e-16
c18 net_9 0 9.7424e-16
c19 sink9_A 0 4.42345e-16
c20 net_10 0 7.93851e-16
c21 sink10_B1 0 5.01435e-16
c22 net_11 0 9.27565e-16
c23 sink11_A 0 5.27301e-16
c24 net_12 0 6.40084e-16
c25 sink12_A 0 2.28585e-16
c26 net_13 0 7.06095e-16
c27 sink13_A2 0 4.61341e-16
c28 net_14 0 6.57251e-16
c29 sink14_A 0 4.24071e-16
c30 net_15 0 7.49074e-16
c31 sink15_A 0 1.98176e-16
c32 net_16 0 9.60416e-16
c33 sink16_B 0 4.39243e-16
c34 net_17 0 7.50586e-16
c35 sink17_A 0 2.56685e-16
r1 driver_Y net_1 3.94904
r2 net_1 sink1_A1 8.19803
r3 driver_Y net_2 6.1631
r4 net_2 sink2_B 6.03437
r5 driver_Y net_3 4.4993
r6 net_3 sink3_B 9.3918
r7 driver_Y net_4 4.10383
r8 net_4 sink4_A 5.0325
r9 driver_Y net_5 10.4474
r10 net_5 sink5_A 6.6195
r11 driver_Y net_6 9.92846
r12 net_6 sink6_A 11.2143
r13 net_6 net_7 11.1072
r14 net_7 sink7_A 8.48078
r15 net_1 net_8 8.95965
r16 net_8 sink8_A 8.34939
r17 net_3 net_9 6.05067
r18 net_9 sink9_A 9.32114
r19 net_6 net_10 6.16182
r20 net_10 sink10_B1 10.5663
r21 net_8 net_11 8.43442
r22 net_11 sink11_A 11.1113
r23 net_6 net_12 8.67117
r24 net_12 sink12_A 4.81676
r25 net_9 net_13 5.15748
r26 net_13 sink13_A2 9.72144
r27 net_1 net_14 4.91359
r28 net_14 sink14_A 8.93608
r29 net_7 net_15 11.6086
r30 net_15 sink15_A 4.176
r31 net_8 net_16 10.9822
r32 net_16 sink16_B 9.25579
r33 net_6 net_17 10.4075
r34 net_17 sink17_A 5.4089
