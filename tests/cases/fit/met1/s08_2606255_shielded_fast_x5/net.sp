* Case met1/s08_2606255_shielded_fast_x5: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.59117e-14
c2 net_1 0 9.34433e-14
c3 sink1_A 0 4.445e-14
c4 net_2 0 5.52345e-15
c5 sink2_A 0 1.85871e-15
c6 net_3 0 7.09435e-15
c7 sink3_A 0 1.78142e-15
c8 net_4 0 4.63994e-15
c9 sink4_A 0 1.77298e-15
c10 net_5 0 3.54436e-15
c11 sink5_A 0 1.46286e-15
c12 net_6 0 2.55628e-15
c13 sink6_A 0 1.34845e-15
c14 net_7 0 2.19496e-15
c15 sink7_B 0 1.28393e-15
c16 net_8 0 2.80398e-15
c17 sink8_B 0 1.55944e-15
r1 driver_Y net_1 967.458
r2 net_1 sink1_A 936.657
r3 net_1 net_2 42.2624
r4 net_2 sink2_A 39.167
r5 net_1 net_3 22.6709
r6 net_3 sink3_A 37.5383
r7 net_2 net_4 34.9614
r8 net_4 sink4_A 37.3604
r9 net_3 net_5 43.8617
r10 net_5 sink5_A 30.8255
r11 net_4 net_6 25.4516
r12 net_6 sink6_A 28.4146
r13 net_3 net_7 19.1973
r14 net_7 sink7_B 27.0552
r15 net_3 net_8 26.225
r16 net_8 sink8_B 32.8608
