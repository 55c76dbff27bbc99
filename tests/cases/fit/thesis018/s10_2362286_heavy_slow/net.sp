* Case thesis018/s10_2362286_heavy_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 3.19972e-15
c2 net_1 0 6.17898e-15
c3 sink1_A2 0 1.23907e-15
c4 net_2 0 1.2141e-14
c5 sink2_A2 0 2.23945e-15
c6 net_3 0 7.52573e-15
c7 sink3_A2 0 2.60685e-15
c8 net_4 0 5.10995e-15
c9 sink4_B 0 2.9182e-15
c10 net_5 0 6.69068e-15
c11 sink5_A 0 3.00983e-15
c12 net_6 0 4.04568e-15
c13 sink6_A2 0 3.004e-15
c14 net_7 0 4.74829e-15
c15 sink7_B 0 1.27086e-15
c16 net_8 0 4.97955e-15
c17 sink8_A 0 3.39718e-15
c18 net_9 0 5.07511e-15
c19 sink9_B1 0 2.11152e-15
c20 net_10 0 5.3948e-15
c21 sink10_B 0 3.08316e-15
r1 driver_Y net_1 2.94188
r2 net_1 sink1_A2 2.1361
r3 driver_Y net_2 2.57427
r4 net_2 sink2_A2 3.8607
r5 net_2 net_3 3.39152
r6 net_3 sink3_A2 4.49408
r7 net_1 net_4 3.77847
r8 net_4 sink4_B 5.03083
r9 net_3 net_5 2.36045
r10 net_5 sink5_A 5.18879
r11 net_1 net_6 1.79579
r12 net_6 sink6_A2 5.17875
r13 net_2 net_7 5.99491
r14 net_7 sink7_B 2.1909
r15 net_3 net_8 2.72793
r16 net_8 sink8_A 5.85656
r17 net_2 net_9 5.10907
r18 net_9 sink9_B1 3.64016
r19 net_5 net_10 3.98515
r20 net_10 sink10_B 5.31522
