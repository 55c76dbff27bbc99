* Case thesis018/s10_282137: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.67214e-14
c2 net_1 0 1.63823e-14
c3 sink1_A1 0 2.55214e-15
c4 net_2 0 1.20984e-14
c5 sink2_A 0 6.15174e-15
c6 net_3 0 2.21642e-14
c7 sink3_A 0 6.58889e-15
c8 net_4 0 1.38158e-14
c9 sink4_A 0 3.48842e-15
c10 net_5 0 1.40566e-14
c11 sink5_A 0 4.78698e-15
c12 net_6 0 9.36546e-15
c13 sink6_A 0 2.0682e-15
c14 net_7 0 1.41394e-14
c15 sink7_A2 0 4.15692e-15
c16 net_8 0 8.89021e-15
c17 sink8_B 0 5.13588e-15
c18 net_9 0 1.30559e-14
c19 sink9_A 0 6.4709e-15
c20 net_10 0 8.44049e-15
c21 sink10_A 0 5.12829e-15
r1 driver_Y net_1 13.1055
r2 net_1 sink1_A1 4.39976
r3 driver_Y net_2 10.2517
r4 net_2 sink2_A 10.6053
r5 driver_Y net_3 11.3569
r6 net_3 sink3_A 11.3589
r7 net_3 net_4 5.22386
r8 net_4 sink4_A 6.01386
r9 net_3 net_5 10.2703
r10 net_5 sink5_A 8.25252
r11 net_4 net_6 12.5801
r12 net_6 sink6_A 3.56548
r13 net_1 net_7 10.737
r14 net_7 sink7_A2 7.16632
r15 net_7 net_8 6.47227
r16 net_8 sink8_B 8.854
r17 driver_Y net_9 11.3522
r18 net_9 sink9_A 11.1555
r19 net_5 net_10 5.71007
r20 net_10 sink10_A 8.84091
