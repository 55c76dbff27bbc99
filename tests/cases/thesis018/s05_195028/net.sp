* Case thesis018/s05_195028: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 6.3428e-16
c2 net_1 0 2.08185e-15
c3 sink1_A 0 5.33394e-16
c4 net_2 0 3.78036e-15
c5 sink2_A 0 5.28266e-16
c6 net_3 0 1.17482e-15
c7 sink3_B 0 3.53322e-16
c8 net_4 0 1.49702e-15
c9 sink4_A 0 9.04855e-16
c10 net_5 0 1.31945e-15
c11 sink5_A 0 3.95201e-16
r1 driver_Y net_1 1.09347
r2 net_1 sink1_A 0.919545
r3 net_1 net_2 1.57599
r4 net_2 sink2_A 0.910703
r5 net_2 net_3 1.41622
r6 net_3 sink3_B 0.609109
r7 net_2 net_4 1.02087
r8 net_4 sink4_A 1.55992
r9 net_2 net_5 1.59336
r10 net_5 sink5_A 0.681307
