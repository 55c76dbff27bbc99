* Case thesis018/s15_361327: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.84151e-15
c2 net_1 0 8.63744e-15
c3 sink1_A 0 2.66914e-15
c4 net_2 0 3.51756e-15
c5 sink2_B 0 1.90444e-15
c6 net_3 0 7.32857e-15
c7 sink3_A1 0 2.32096e-15
c8 net_4 0 1.1857e-14
c9 sink4_A 0 2.79576e-15
c10 net_5 0 1.0031e-14
c11 sink5_A2 0 2.48805e-15
c12 net_6 0 2.86691e-15
c13 sink6_A 0 1.5621e-15
c14 net_7 0 5.66669e-15
c15 sink7_A 0 1.99234e-15
c16 net_8 0 3.0257e-15
c17 sink8_A 0 1.24457e-15
c18 net_9 0 4.60848e-15
c19 sink9_A2 0 1.59089e-15
c20 net_10 0 2.78669e-15
c21 sink10_B 0 1.33018e-15
c22 net_11 0 2.99622e-15
c23 sink11_A 0 1.93778e-15
c24 net_12 0 4.3583e-15
c25 sink12_A 0 1.73586e-15
c26 net_13 0 3.59272e-15
c27 sink13_A2 0 1.89398e-15
c28 net_14 0 4.38485e-15
c29 sink14_A 0 2.35981e-15
c30 net_15 0 2.47614e-15
c31 sink15_B1 0 1.22647e-15
r1 driver_Y net_1 2.2755
r2 net_1 sink1_A 4.60145
r3 net_1 net_2 2.78094
r4 net_2 sink2_B 3.28316
r5 net_1 net_3 3.40792
r6 net_3 sink3_A1 4.00122
r7 driver_Y net_4 4.34706
r8 net_4 sink4_A 4.81974
r9 net_4 net_5 3.95964
r10 net_5 sink5_A2 4.28927
r11 net_5 net_6 2.24943
r12 net_6 sink6_A 2.69298
r13 net_4 net_7 3.82343
r14 net_7 sink7_A 3.4347
r15 net_3 net_8 3.07058
r16 net_8 sink8_A 2.14558
r17 net_5 net_9 2.27363
r18 net_9 sink9_A2 2.74261
r19 net_7 net_10 2.51096
r20 net_10 sink10_B 2.29316
r21 net_1 net_11 1.82469
r22 net_11 sink11_A 3.34064
r23 net_5 net_12 4.52095
r24 net_12 sink12_A 2.99253
r25 net_9 net_13 2.92854
r26 net_13 sink13_A2 3.26512
r27 net_4 net_14 3.49108
r28 net_14 sink14_A 4.06819
r29 net_3 net_15 2.15437
r30 net_15 sink15_B1 2.11438
