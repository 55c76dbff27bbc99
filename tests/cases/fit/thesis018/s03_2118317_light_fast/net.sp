* Case thesis018/s03_2118317_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.55542e-15
c2 net_1 0 1.45699e-15
c3 sink1_A1 0 1.02898e-15
c4 net_2 0 2.2324e-15
c5 sink2_B 0 7.64172e-16
c6 net_3 0 1.23599e-15
c7 sink3_A 0 8.95185e-16
r1 driver_Y net_1 0.737859
r2 net_1 sink1_A1 1.77391
r3 driver_Y net_2 1.94361
r4 net_2 sink2_B 1.31739
r5 net_2 net_3 0.587537
r6 net_3 sink3_A 1.54325
