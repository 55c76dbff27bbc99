* Case met1/s03_2000029_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 1.11114e-15
c2 net_1 0 1.43033e-15
c3 sink1_B1 0 5.61403e-16
c4 net_2 0 8.75051e-16
c5 sink2_A1 0 5.7538e-16
c6 net_3 0 8.45181e-16
c7 sink3_B 0 3.03293e-16
r1 driver_Y net_1 11.9953
r2 net_1 sink1_B1 11.8299
r3 net_1 net_2 6.3147
r4 net_2 sink2_A1 12.1245
r5 driver_Y net_3 11.4187
r6 net_3 sink3_B 6.39103
