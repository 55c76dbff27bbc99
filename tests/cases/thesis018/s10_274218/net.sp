* Case thesis018/s10_274218: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 9.93266e-16
c2 net_1 0 1.11149e-15
c3 sink1_A 0 3.22391e-16
c4 net_2 0 1.5248e-15
c5 sink2_B 0 3.202e-16
c6 net_3 0 1.21792e-15
c7 sink3_A 0 2.14152e-16
c8 net_4 0 1.04752e-15
c9 sink4_A 0 3.48753e-16
c10 net_5 0 7.4306e-16
c11 sink5_A 0 4.288e-16
c12 net_6 0 1.01106e-15
c13 sink6_A 0 4.72e-16
c14 net_7 0 8.59743e-16
c15 sink7_B1 0 3.28377e-16
c16 net_8 0 1.03531e-15
c17 sink8_A 0 3.55713e-16
c18 net_9 0 9.50926e-16
c19 sink9_B 0 5.67659e-16
c20 net_10 0 8.46542e-16
c21 sink10_A 0 4.70945e-16
r1 driver_Y net_1 0.444314
r2 net_1 sink1_A 0.555786
r3 driver_Y net_2 0.605582
r4 net_2 sink2_B 0.552009
r5 driver_Y net_3 0.662444
r6 net_3 sink3_A 0.369188
r7 net_3 net_4 0.557127
r8 net_4 sink4_A 0.601232
r9 net_2 net_5 0.541769
r10 net_5 sink5_A 0.73923
r11 net_2 net_6 0.929314
r12 net_6 sink6_A 0.813704
r13 net_1 net_7 0.916047
r14 net_7 sink7_B1 0.566106
r15 net_3 net_8 0.510865
r16 net_8 sink8_A 0.613231
r17 net_8 net_9 0.660732
r18 net_9 sink9_B 0.978616
r19 net_4 net_10 0.64751
r20 net_10 sink10_A 0.811885
