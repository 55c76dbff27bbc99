* Case met1/s03_1367221_shielded_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.32502e-14
c2 net_1 0 8.4743e-17
c3 sink1_A 0 4.23715e-17
c4 net_2 0 8.4743e-17
c5 sink2_A 0 4.23715e-17
c6 net_3 0 3.59659e-14
c7 sink3_A 0 2.28004e-14
r1 driver_Y net_1 0.892857
r2 net_1 sink1_A 0.892857
r3 driver_Y net_2 0.892857
r4 net_2 sink2_A 0.892857
r5 driver_Y net_3 277.424
r6 net_3 sink3_A 480.453
