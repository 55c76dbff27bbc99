* Case met1/s03_2303142_light_slow: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 8.10051e-16
c2 net_1 0 1.45737e-15
c3 sink1_A2 0 4.99639e-16
c4 net_2 0 5.09212e-16
c5 sink2_A 0 1.88112e-16
c6 net_3 0 7.18895e-16
c7 sink3_A 0 2.50116e-16
r1 driver_Y net_1 10.3032
r2 net_1 sink1_A2 10.5285
r3 driver_Y net_2 6.76626
r4 net_2 sink2_A 3.96391
r5 net_1 net_3 9.87818
r6 net_3 sink3_A 5.27047
