* Case met1/s11_686006: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.24904e-14
c2 net_1 0 1.30127e-14
c3 sink1_A1 0 2.51614e-15
c4 net_2 0 6.321e-15
c5 sink2_A2 0 4.83478e-15
c6 net_3 0 8.26091e-15
c7 sink3_A1 0 2.8761e-15
c8 net_4 0 9.15684e-15
c9 sink4_A 0 4.78365e-15
c10 net_5 0 1.53323e-14
c11 sink5_A 0 3.69495e-15
c12 net_6 0 6.22986e-15
c13 sink6_B1 0 1.77278e-15
c14 net_7 0 6.70462e-15
c15 sink7_A 0 3.21737e-15
c16 net_8 0 4.60856e-15
c17 sink8_A 0 2.73932e-15
c18 net_9 0 6.26186e-15
c19 sink9_B1 0 3.59973e-15
c20 net_10 0 8.52878e-15
c21 sink10_A1 0 4.82319e-15
c22 net_11 0 4.81492e-15
c23 sink11_A1 0 2.76462e-15
r1 driver_Y net_1 63.6185
r2 net_1 sink1_A1 53.0204
r3 net_1 net_2 31.318
r4 net_2 sink2_A2 101.879
r5 driver_Y net_3 70.2653
r6 net_3 sink3_A1 60.6055
r7 net_1 net_4 52.7634
r8 net_4 sink4_A 100.802
r9 driver_Y net_5 73.2187
r10 net_5 sink5_A 77.8604
r11 net_5 net_6 93.9201
r12 net_6 sink6_B1 37.3563
r13 net_1 net_7 73.4839
r14 net_7 sink7_A 67.7967
r15 net_4 net_8 39.3889
r16 net_8 sink8_A 57.7233
r17 driver_Y net_9 56.0967
r18 net_9 sink9_B1 75.8539
r19 net_5 net_10 78.0847
r20 net_10 sink10_A1 101.635
r21 net_3 net_11 43.2041
r22 net_11 sink11_A1 58.2564
