* Case thesis018/s12_329651: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.62796e-15
c2 net_1 0 5.18016e-15
c3 sink1_B 0 6.86404e-16
c4 net_2 0 3.54948e-15
c5 sink2_A 0 8.91316e-16
c6 net_3 0 5.15429e-15
c7 sink3_A 0 1.36034e-15
c8 net_4 0 2.00356e-15
c9 sink4_A 0 1.38075e-15
c10 net_5 0 4.38061e-15
c11 sink5_A 0 1.04887e-15
c12 net_6 0 3.21317e-15
c13 sink6_A 0 7.82451e-16
c14 net_7 0 2.53633e-15
c15 sink7_A 0 1.31075e-15
c16 net_8 0 2.44716e-15
c17 sink8_A1 0 1.08761e-15
c18 net_9 0 3.06135e-15
c19 sink9_A 0 1.66968e-15
c20 net_10 0 1.67621e-15
c21 sink10_A2 0 1.19331e-15
c22 net_11 0 1.6309e-15
c23 sink11_A 0 1.02803e-15
c24 net_12 0 2.81397e-15
c25 sink12_B 0 1.3971e-15
r1 driver_Y net_1 2.08785
r2 net_1 sink1_B 1.18333
r3 net_1 net_2 1.16504
r4 net_2 sink2_A 1.53658
r5 net_1 net_3 2.70285
r6 net_3 sink3_A 2.34515
r7 net_2 net_4 1.07369
r8 net_4 sink4_A 2.38035
r9 net_3 net_5 2.79841
r10 net_5 sink5_A 1.8082
r11 net_1 net_6 1.79127
r12 net_6 sink6_A 1.34891
r13 net_5 net_7 2.11283
r14 net_7 sink7_A 2.25967
r15 net_2 net_8 2.3438
r16 net_8 sink8_A1 1.87498
r17 net_6 net_9 2.39917
r18 net_9 sink9_A 2.87845
r19 net_5 net_10 0.832503
r20 net_10 sink10_A2 2.05721
r21 net_3 net_11 1.03933
r22 net_11 sink11_A 1.77226
r23 driver_Y net_12 2.44262
r24 net_12 sink12_B 2.40852
