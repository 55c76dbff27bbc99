* Case met1/s14_765196: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.98835e-14
c2 net_1 0 6.40162e-14
c3 sink1_A 0 1.00551e-14
c4 net_2 0 4.30492e-14
c5 sink2_A 0 8.64701e-15
c6 net_3 0 2.22616e-14
c7 sink3_A 0 6.23138e-15
c8 net_4 0 2.23436e-14
c9 sink4_A 0 1.03936e-14
c10 net_5 0 1.4077e-14
c11 sink5_A1 0 8.96997e-15
c12 net_6 0 3.12906e-14
c13 sink6_A 0 1.22358e-14
c14 net_7 0 2.05368e-14
c15 sink7_B 0 1.29987e-14
c16 net_8 0 1.40749e-14
c17 sink8_B1 0 7.01823e-15
c18 net_9 0 1.53093e-14
c19 sink9_A 0 6.06693e-15
c20 net_10 0 1.871e-14
c21 sink10_A 0 7.8248e-15
c22 net_11 0 1.8501e-14
c23 sink11_A 0 9.63551e-15
c24 net_12 0 2.21022e-14
c25 sink12_A 0 9.93058e-15
c26 net_13 0 1.85232e-14
c27 sink13_A 0 1.35346e-14
c28 net_14 0 1.67873e-14
c29 sink14_B 0 9.29759e-15
r1 driver_Y net_1 281.171
r2 net_1 sink1_A 211.882
r3 driver_Y net_2 266.844
r4 net_2 sink2_A 182.211
r5 net_1 net_3 178.947
r6 net_3 sink3_A 131.308
r7 net_2 net_4 251.81
r8 net_4 sink4_A 219.016
r9 net_2 net_5 107.615
r10 net_5 sink5_A1 189.016
r11 net_1 net_6 252.828
r12 net_6 sink6_A 257.834
r13 net_3 net_7 158.844
r14 net_7 sink7_B 273.909
r15 net_6 net_8 148.698
r16 net_8 sink8_B1 147.889
r17 net_1 net_9 194.757
r18 net_9 sink9_A 127.843
r19 net_1 net_10 229.373
r20 net_10 sink10_A 164.885
r21 driver_Y net_11 81.6932
r22 net_11 sink11_A 203.041
r23 net_2 net_12 98.6582
r24 net_12 sink12_A 209.258
r25 net_11 net_13 105.121
r26 net_13 sink13_A 285.203
r27 net_12 net_14 157.824
r28 net_14 sink14_B 195.92
