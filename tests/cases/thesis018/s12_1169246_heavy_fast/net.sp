* Case thesis018/s12_1169246_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.43424e-14
c2 net_1 0 3.80546e-14
c3 sink1_A 0 3.69343e-15
c4 net_2 0 2.82347e-14
c5 sink2_A 0 5.00249e-15
c6 net_3 0 1.317e-14
c7 sink3_A2 0 2.73689e-15
c8 net_4 0 1.4617e-14
c9 sink4_B1 0 8.1025e-15
c10 net_5 0 3.13573e-14
c11 sink5_A 0 7.02865e-15
c12 net_6 0 1.35713e-14
c13 sink6_A1 0 1.00038e-14
c14 net_7 0 1.53628e-14
c15 sink7_A2 0 8.78211e-15
c16 net_8 0 1.49116e-14
c17 sink8_B 0 1.04503e-14
c18 net_9 0 1.38035e-14
c19 sink9_B1 0 4.99338e-15
c20 net_10 0 1.44765e-14
c21 sink10_A 0 7.98556e-15
c22 net_11 0 1.03446e-14
c23 sink11_A 0 4.79425e-15
c24 net_12 0 7.90662e-15
c25 sink12_B1 0 4.94457e-15
r1 driver_Y net_1 12.4511
r2 net_1 sink1_A 6.36729
r3 net_1 net_2 12.4963
r4 net_2 sink2_A 8.62404
r5 net_2 net_3 17.9862
r6 net_3 sink3_A2 4.71827
r7 driver_Y net_4 6.12427
r8 net_4 sink4_B1 13.9683
r9 net_1 net_5 15.4082
r10 net_5 sink5_A 12.117
r11 driver_Y net_6 6.15022
r12 net_6 sink6_A1 17.246
r13 net_5 net_7 11.3448
r14 net_7 sink7_A2 15.1399
r15 net_1 net_8 7.69104
r16 net_8 sink8_B 18.0158
r17 net_5 net_9 15.1883
r18 net_9 sink9_B1 8.60834
r19 net_1 net_10 11.1901
r20 net_10 sink10_A 13.7667
r21 net_2 net_11 9.56853
r22 net_11 sink11_A 8.26504
r23 net_4 net_12 5.10642
r24 net_12 sink12_B1 8.52419
