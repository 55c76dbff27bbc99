* Case met1/s13_733520: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.87582e-15
c2 net_1 0 1.75714e-15
c3 sink1_B 0 6.98932e-16
c4 net_2 0 3.04111e-15
c5 sink2_B 0 4.3614e-16
c6 net_3 0 1.50846e-15
c7 sink3_A 0 5.9215e-16
c8 net_4 0 1.15144e-15
c9 sink4_A 0 4.74905e-16
c10 net_5 0 2.33438e-15
c11 sink5_B1 0 4.76544e-16
c12 net_6 0 1.58337e-15
c13 sink6_A 0 5.26754e-16
c14 net_7 0 3.07173e-15
c15 sink7_A2 0 7.50561e-16
c16 net_8 0 1.74333e-15
c17 sink8_A 0 7.32401e-16
c18 net_9 0 1.44419e-15
c19 sink9_B1 0 5.9481e-16
c20 net_10 0 1.7006e-15
c21 sink10_A 0 6.89704e-16
c22 net_11 0 1.4304e-15
c23 sink11_A 0 9.32173e-16
c24 net_12 0 1.36341e-15
c25 sink12_A1 0 8.23633e-16
c26 net_13 0 9.26313e-16
c27 sink13_A 0 5.85969e-16
r1 driver_Y net_1 15.2144
r2 net_1 sink1_B 14.728
r3 driver_Y net_2 14.9561
r4 net_2 sink2_B 9.1904
r5 driver_Y net_3 19.3085
r6 net_3 sink3_A 12.4779
r7 net_1 net_4 7.08435
r8 net_4 sink4_A 10.0073
r9 net_2 net_5 18.6337
r10 net_5 sink5_B1 10.0418
r11 driver_Y net_6 22.2652
r12 net_6 sink6_A 11.0998
r13 net_5 net_7 20.5149
r14 net_7 sink7_A2 15.8159
r15 net_2 net_8 21.3024
r16 net_8 sink8_A 15.4332
r17 net_7 net_9 17.8983
r18 net_9 sink9_B1 12.5339
r19 driver_Y net_10 9.92758
r20 net_10 sink10_A 14.5335
r21 net_7 net_11 10.4986
r22 net_11 sink11_A 19.6429
r23 net_10 net_12 11.3742
r24 net_12 sink12_A1 17.3557
r25 net_4 net_13 7.17177
r26 net_13 sink13_A 12.3476
