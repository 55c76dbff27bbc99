* Case met1/s04_1232598_shielded_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.40371e-14
c2 net_1 0 5.19286e-14
c3 sink1_A 0 1.49451e-14
c4 net_2 0 2.18764e-14
c5 sink2_B 0 6.07002e-15
c6 net_3 0 2.8922e-14
c7 sink3_A 0 1.19722e-14
c8 net_4 0 2.98035e-14
c9 sink4_A2 0 1.80006e-14
r1 driver_Y net_1 422.151
r2 net_1 sink1_A 314.924
r3 driver_Y net_2 84.3615
r4 net_2 sink2_B 127.908
r5 net_1 net_3 357.17
r6 net_3 sink3_A 252.279
r7 net_2 net_4 248.712
r8 net_4 sink4_A2 379.312
