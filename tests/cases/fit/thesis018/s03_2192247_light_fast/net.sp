* Case thesis018/s03_2192247_light_fast: the tree of net, written by study/generate.tcl. Do not edit.
* The driver pin is node driver_Y, and sink k's pin is node sinkk_PIN.
c1 driver_Y 0 7.24212e-16
c2 net_1 0 6.18646e-16
c3 sink1_A 0 3.35608e-16
c4 net_2 0 6.34601e-16
c5 sink2_A 0 4.15159e-16
c6 net_3 0 5.31933e-16
c7 sink3_A 0 3.10201e-16
r1 driver_Y net_1 0.487943
r2 net_1 sink1_A 0.578571
r3 driver_Y net_2 0.378306
r4 net_2 sink2_A 0.715714
r5 driver_Y net_3 0.382255
r6 net_3 sink3_A 0.534771
