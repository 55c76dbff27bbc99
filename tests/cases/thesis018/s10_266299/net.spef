*SPEF "ieee 1481-1999"
*DESIGN "case_s10_266299"
*DATE "written by study/generate.tcl"
*VENDOR "Jetra"
*PROGRAM "study/generate.tcl"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 net
*2 driver
*3 sink1
*4 sink2
*5 sink3
*6 sink4
*7 sink5
*8 sink6
*9 sink7
*10 sink8
*11 sink9
*12 sink10

*PORTS
in I

*D_NET *1 0.0781189
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00746342
2 *1:1 0.00951415
3 *3:A 0.00222097
4 *1:2 0.00423654
5 *4:B1 0.0030509
6 *1:3 0.00548288
7 *5:A 0.00163772
8 *1:4 0.00418668
9 *6:A 0.00214987
10 *1:5 0.00561848
11 *7:B 0.00255829
12 *1:6 0.00467965
13 *8:B1 0.00185046
14 *1:7 0.0039344
15 *9:B1 0.00164208
16 *1:8 0.00429689
17 *10:B1 0.00156509
18 *1:9 0.00248674
19 *11:A2 0.00118615
20 *1:10 0.00544581
21 *12:A 0.00291172
*RES
1 *2:Y *1:1 2.99329
2 *1:1 *3:A 3.82884
3 *1:1 *1:2 2.04397
4 *1:2 *4:B1 5.2596
5 *1:1 *1:3 2.2602
6 *1:3 *5:A 2.82335
7 *2:Y *1:4 3.51136
8 *1:4 *6:A 3.70627
9 *1:1 *1:5 5.27561
10 *1:5 *7:B 4.41036
11 *2:Y *1:6 4.87738
12 *1:6 *8:B1 3.1901
13 *2:Y *1:7 1.48451
14 *1:7 *9:B1 2.83087
15 *1:7 *1:8 2.46733
16 *1:8 *10:B1 2.69814
17 *1:8 *1:9 2.24215
18 *1:9 *11:A2 2.04487
19 *1:3 *1:10 4.36866
20 *1:10 *12:A 5.01965
*END
