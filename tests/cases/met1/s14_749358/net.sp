* Case met1/s14_749358: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.3895e-16
c2 net_1 0 4.26013e-16
c3 sink1_B1 0 9.55835e-17
c4 net_2 0 5.17731e-16
c5 sink2_B1 0 9.68712e-17
c6 net_3 0 1.56789e-16
c7 sink3_A 0 6.72299e-17
c8 net_4 0 3.29581e-16
c9 sink4_A 0 7.60539e-17
c10 net_5 0 2.49979e-16
c11 sink5_A2 0 9.57677e-17
c12 net_6 0 2.22342e-16
c13 sink6_A 0 6.60713e-17
c14 net_7 0 1.73146e-16
c15 sink7_A1 0 8.85311e-17
c16 net_8 0 1.51352e-16
c17 sink8_A 0 7.21619e-17
c18 net_9 0 2.06512e-16
c19 sink9_B 0 7.27452e-17
c20 net_10 0 1.60752e-16
c21 sink10_A 0 6.17238e-17
c22 net_11 0 1.47961e-16
c23 sink11_A2 0 8.39272e-17
c24 net_12 0 1.38353e-16
c25 sink12_A 0 7.80635e-17
c26 net_13 0 1.82054e-16
c27 sink13_A2 0 9.58617e-17
c28 net_14 0 1.44285e-16
c29 sink14_B1 0 7.21153e-17
r1 driver_Y net_1 1.41802
r2 net_1 sink1_B1 2.01415
r3 net_1 net_2 1.9564
r4 net_2 sink2_B1 2.04128
r5 net_1 net_3 1.8872
r6 net_3 sink3_A 1.41668
r7 net_2 net_4 1.90627
r8 net_4 sink4_A 1.60262
r9 net_1 net_5 1.70123
r10 net_5 sink5_A2 2.01803
r11 driver_Y net_6 1.50994
r12 net_6 sink6_A 1.39226
r13 net_6 net_7 1.78301
r14 net_7 sink7_A1 1.86554
r15 net_2 net_8 1.66871
r16 net_8 sink8_A 1.52061
r17 net_5 net_9 1.54833
r18 net_9 sink9_B 1.53289
r19 net_4 net_10 2.08674
r20 net_10 sink10_A 1.30065
r21 net_4 net_11 1.34933
r22 net_11 sink11_A2 1.76852
r23 net_9 net_12 1.27043
r24 net_12 sink12_A 1.64496
r25 net_2 net_13 1.81626
r26 net_13 sink13_A2 2.02001
r27 net_2 net_14 1.52076
r28 net_14 sink14_B1 1.51962
