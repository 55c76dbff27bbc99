* Case met1/s12_709763: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.16593e-15
c2 net_1 0 2.34709e-15
c3 sink1_B 0 5.3442e-16
c4 net_2 0 1.82902e-15
c5 sink2_A1 0 1.3947e-15
c6 net_3 0 3.67493e-15
c7 sink3_B1 0 9.66723e-16
c8 net_4 0 2.02121e-15
c9 sink4_A 0 9.18266e-16
c10 net_5 0 5.38819e-15
c11 sink5_A 0 5.71703e-16
c12 net_6 0 2.37799e-15
c13 sink6_A 0 1.29458e-15
c14 net_7 0 1.71308e-15
c15 sink7_A 0 1.26114e-15
c16 net_8 0 2.7159e-15
c17 sink8_A 0 4.90355e-16
c18 net_9 0 2.36727e-15
c19 sink9_A 0 1.16917e-15
c20 net_10 0 2.16931e-15
c21 sink10_B 0 7.90016e-16
c22 net_11 0 1.93486e-15
c23 sink11_A 0 1.08408e-15
c24 net_12 0 1.78004e-15
c25 sink12_A 0 7.32855e-16
r1 driver_Y net_1 29.0448
r2 net_1 sink1_B 11.2614
r3 net_1 net_2 9.15195
r4 net_2 sink2_A1 29.3893
r5 driver_Y net_3 17.4896
r6 net_3 sink3_B1 20.3709
r7 driver_Y net_4 23.2413
r8 net_4 sink4_A 19.3498
r9 driver_Y net_5 18.0093
r10 net_5 sink5_A 12.047
r11 net_5 net_6 22.8298
r12 net_6 sink6_A 27.2795
r13 net_5 net_7 9.52332
r14 net_7 sink7_A 26.5749
r15 net_3 net_8 21.6503
r16 net_8 sink8_A 10.3328
r17 net_8 net_9 25.2467
r18 net_9 sink9_A 24.6368
r19 net_5 net_10 29.0646
r20 net_10 sink10_B 16.6473
r21 net_3 net_11 17.9278
r22 net_11 sink11_A 22.8439
r23 net_5 net_12 22.0665
r24 net_12 sink12_A 15.4428
