* Case met1/s04_971271_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 2.7192e-15
c2 net_1 0 2.76377e-15
c3 sink1_A2 0 5.47596e-16
c4 net_2 0 4.20392e-15
c5 sink2_A 0 1.61514e-15
c6 net_3 0 2.45205e-15
c7 sink3_B 0 1.0334e-15
c8 net_4 0 2.17685e-15
c9 sink4_A 0 5.03703e-16
r1 driver_Y net_1 22.0425
r2 net_1 sink1_A2 11.539
r3 net_1 net_2 24.657
r4 net_2 sink2_A 34.0345
r5 net_2 net_3 29.8939
r6 net_3 sink3_B 21.776
r7 driver_Y net_4 35.2568
r8 net_4 sink4_A 10.6141
