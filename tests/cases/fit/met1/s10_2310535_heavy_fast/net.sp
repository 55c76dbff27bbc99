* Case met1/s10_2310535_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.32476e-15
c2 net_1 0 3.32881e-15
c3 sink1_B 0 6.55633e-16
c4 net_2 0 3.94704e-15
c5 sink2_A 0 1.0893e-15
c6 net_3 0 4.76848e-15
c7 sink3_A 0 1.47863e-15
c8 net_4 0 1.76634e-15
c9 sink4_A 0 1.12877e-15
c10 net_5 0 3.36442e-15
c11 sink5_A2 0 8.91303e-16
c12 net_6 0 2.88242e-15
c13 sink6_A 0 1.14345e-15
c14 net_7 0 3.43328e-15
c15 sink7_A1 0 1.5051e-15
c16 net_8 0 4.54187e-15
c17 sink8_A 0 1.84775e-15
c18 net_9 0 3.0333e-15
c19 sink9_B 0 1.67737e-15
c20 net_10 0 3.71417e-15
c21 sink10_B1 0 1.73581e-15
r1 driver_Y net_1 15.6987
r2 net_1 sink1_B 13.8156
r3 driver_Y net_2 17.819
r4 net_2 sink2_A 22.9538
r5 net_2 net_3 14.2011
r6 net_3 sink3_A 31.1578
r7 net_3 net_4 13.4349
r8 net_4 sink4_A 23.7856
r9 driver_Y net_5 15.47
r10 net_5 sink5_A2 18.7816
r11 net_5 net_6 36.6437
r12 net_6 sink6_A 24.0949
r13 net_1 net_7 40.6308
r14 net_7 sink7_A1 31.7157
r15 net_2 net_8 28.1987
r16 net_8 sink8_A 38.9359
r17 net_8 net_9 28.5722
r18 net_9 sink9_B 35.3458
r19 net_3 net_10 41.6882
r20 net_10 sink10_B1 36.5773
