* Case thesis018/s07_234623: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.90541e-15
c2 net_1 0 4.39691e-14
c3 sink1_A2 0 1.02118e-14
c4 net_2 0 2.07428e-14
c5 sink2_A 0 9.71112e-15
c6 net_3 0 1.86588e-14
c7 sink3_A2 0 1.0935e-14
c8 net_4 0 1.84037e-14
c9 sink4_A 0 9.10204e-15
c10 net_5 0 1.13573e-14
c11 sink5_A2 0 7.3576e-15
c12 net_6 0 1.08844e-14
c13 sink6_A1 0 7.47411e-15
c14 net_7 0 1.02795e-14
c15 sink7_A 0 5.0748e-15
r1 driver_Y net_1 7.74944
r2 net_1 sink1_A2 17.6046
r3 net_1 net_2 19.018
r4 net_2 sink2_A 16.7415
r5 net_1 net_3 13.3155
r6 net_3 sink3_A2 18.8513
r7 net_1 net_4 9.14032
r8 net_4 sink4_A 15.6915
r9 net_4 net_5 6.89527
r10 net_5 sink5_A2 12.6841
r11 driver_Y net_6 5.87908
r12 net_6 sink6_A1 12.885
r13 net_1 net_7 8.97267
r14 net_7 sink7_A 8.7487
