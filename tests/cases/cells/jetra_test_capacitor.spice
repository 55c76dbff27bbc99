* Known capacitor behind an ideal inverter, for the pin capacitance bench
* The input pin sees 2 fF to VGND and nothing else. The output follows
* VPWR - A through a controlled source, so the delay and slew measures of
* the bench have an edge to measure.

.subckt jetra_test_capacitor A VGND VNB VPB VPWR Y
C1 A VGND 2f
E1 Y VGND VPWR A 1.0
.ends
