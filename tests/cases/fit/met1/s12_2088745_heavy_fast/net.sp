* Case met1/s12_2088745_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.67524e-15
c2 net_1 0 1.04485e-14
c3 sink1_B1 0 4.91584e-15
c4 net_2 0 1.67504e-14
c5 sink2_A2 0 2.6047e-15
c6 net_3 0 4.19841e-15
c7 sink3_A 0 2.59045e-15
c8 net_4 0 5.0122e-15
c9 sink4_B1 0 2.29449e-15
c10 net_5 0 1.08368e-14
c11 sink5_B1 0 3.54637e-15
c12 net_6 0 7.35083e-15
c13 sink6_A 0 3.62841e-15
c14 net_7 0 5.24416e-15
c15 sink7_A 0 2.50541e-15
c16 net_8 0 7.23323e-15
c17 sink8_B1 0 5.04619e-15
c18 net_9 0 9.11888e-15
c19 sink9_A 0 2.17365e-15
c20 net_10 0 7.71993e-15
c21 sink10_A 0 2.32794e-15
c22 net_11 0 8.04478e-15
c23 sink11_A 0 3.51862e-15
c24 net_12 0 5.30204e-15
c25 sink12_A1 0 1.82759e-15
r1 driver_Y net_1 43.6012
r2 net_1 sink1_B1 103.587
r3 net_1 net_2 72.9841
r4 net_2 sink2_A2 54.8866
r5 net_2 net_3 33.8832
r6 net_3 sink3_A 54.5863
r7 net_2 net_4 57.2679
r8 net_4 sink4_B1 48.3498
r9 net_2 net_5 55.5065
r10 net_5 sink5_B1 74.7296
r11 net_2 net_6 78.4392
r12 net_6 sink6_A 76.4583
r13 net_5 net_7 57.7113
r14 net_7 sink7_A 52.7944
r15 driver_Y net_8 46.0855
r16 net_8 sink8_B1 106.334
r17 driver_Y net_9 50.9748
r18 net_9 sink9_A 45.8035
r19 net_5 net_10 40.4067
r20 net_10 sink10_A 49.0546
r21 net_9 net_11 95.3757
r22 net_11 sink11_A 74.1448
r23 net_10 net_12 73.2141
r24 net_12 sink12_A1 38.5111
