* Case met1/s07_598897: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.57983e-15
c2 net_1 0 5.49561e-15
c3 sink1_B 0 2.36185e-15
c4 net_2 0 6.84132e-15
c5 sink2_A1 0 1.14349e-15
c6 net_3 0 4.08523e-15
c7 sink3_A 0 2.38595e-15
c8 net_4 0 5.92916e-15
c9 sink4_A1 0 1.01392e-15
c10 net_5 0 3.18586e-15
c11 sink5_B1 0 1.1133e-15
c12 net_6 0 5.89513e-15
c13 sink6_A2 0 3.16344e-15
c14 net_7 0 3.01926e-15
c15 sink7_A 0 1.14901e-15
r1 driver_Y net_1 42.9423
r2 net_1 sink1_B 49.7691
r3 net_1 net_2 23.0929
r4 net_2 sink2_A1 24.0958
r5 driver_Y net_3 35.8074
r6 net_3 sink3_A 50.277
r7 driver_Y net_4 59.9014
r8 net_4 sink4_A1 21.3654
r9 net_4 net_5 43.6732
r10 net_5 sink5_B1 23.4596
r11 net_2 net_6 57.5625
r12 net_6 sink6_A2 66.6604
r13 net_2 net_7 39.4101
r14 net_7 sink7_A 24.2121
