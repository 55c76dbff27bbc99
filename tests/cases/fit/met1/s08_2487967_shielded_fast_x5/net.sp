* Case met1/s08_2487967_shielded_fast_x5: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.74439e-14
c2 net_1 0 1.4778e-13
c3 sink1_A1 0 8.42035e-15
c4 net_2 0 2.5157e-14
c5 sink2_A 0 1.61059e-14
c6 net_3 0 5.31565e-14
c7 sink3_A 0 8.60204e-15
c8 net_4 0 1.1329e-13
c9 sink4_A 0 6.11636e-14
c10 net_5 0 2.84288e-14
c11 sink5_A 0 1.5479e-14
c12 net_6 0 2.90157e-14
c13 sink6_A 0 5.40088e-15
c14 net_7 0 1.94798e-14
c15 sink7_A 0 1.23613e-14
c16 net_8 0 1.64147e-14
c17 sink8_A 0 6.54734e-15
r1 driver_Y net_1 1421.19
r2 net_1 sink1_A1 177.435
r3 net_1 net_2 190.725
r4 net_2 sink2_A 339.386
r5 net_1 net_3 226.289
r6 net_3 sink3_A 181.263
r7 net_1 net_4 1098.41
r8 net_4 sink4_A 1288.85
r9 net_3 net_5 272.879
r10 net_5 sink5_A 326.176
r11 net_3 net_6 289.687
r12 net_6 sink6_A 113.808
r13 net_3 net_7 150.003
r14 net_7 sink7_A 260.479
r15 net_6 net_8 207.927
r16 net_8 sink8_A 137.966
