* Case met1/s07_923757_heavy_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.0766e-15
c2 net_1 0 2.07489e-14
c3 sink1_B1 0 2.19592e-15
c4 net_2 0 9.41772e-15
c5 sink2_A1 0 4.88047e-15
c6 net_3 0 7.11318e-15
c7 sink3_A 0 1.63454e-15
c8 net_4 0 4.44666e-15
c9 sink4_A 0 2.0919e-15
c10 net_5 0 5.22969e-15
c11 sink5_A 0 1.80464e-15
c12 net_6 0 4.1116e-15
c13 sink6_A2 0 2.06913e-15
c14 net_7 0 6.34097e-15
c15 sink7_A 0 3.90836e-15
r1 driver_Y net_1 99.4993
r2 net_1 sink1_B1 46.2727
r3 net_1 net_2 95.6095
r4 net_2 sink2_A1 102.842
r5 net_1 net_3 72.4075
r6 net_3 sink3_A 34.4432
r7 driver_Y net_4 49.6198
r8 net_4 sink4_A 44.0808
r9 net_1 net_5 72.173
r10 net_5 sink5_A 38.0277
r11 net_3 net_6 43.0391
r12 net_6 sink6_A2 43.601
r13 net_1 net_7 51.2603
r14 net_7 sink7_A 82.3574
