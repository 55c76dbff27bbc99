* Case met1/s08_2473181_shielded_fast_x3: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 4.72021e-14
c2 net_1 0 7.44779e-14
c3 sink1_A1 0 1.34977e-14
c4 net_2 0 8.16477e-14
c5 sink2_A1 0 5.8726e-15
c6 net_3 0 2.48949e-14
c7 sink3_A2 0 1.25412e-14
c8 net_4 0 1.87647e-14
c9 sink4_A2 0 6.05635e-15
c10 net_5 0 2.56337e-14
c11 sink5_A1 0 1.3511e-14
c12 net_6 0 6.43662e-14
c13 sink6_A2 0 2.13334e-14
c14 net_7 0 1.64022e-14
c15 sink7_A 0 1.09657e-14
c16 net_8 0 1.8485e-14
c17 sink8_B1 0 7.02373e-15
r1 driver_Y net_1 485.34
r2 net_1 sink1_A1 284.426
r3 net_1 net_2 544.19
r4 net_2 sink2_A1 123.748
r5 net_2 net_3 260.319
r6 net_3 sink3_A2 264.27
r7 driver_Y net_4 267.793
r8 net_4 sink4_A2 127.62
r9 net_1 net_5 255.45
r10 net_5 sink5_A1 284.706
r11 net_2 net_6 792.234
r12 net_6 sink6_A2 449.541
r13 net_6 net_7 114.558
r14 net_7 sink7_A 231.071
r15 driver_Y net_8 241.514
r16 net_8 sink8_B1 148.005
