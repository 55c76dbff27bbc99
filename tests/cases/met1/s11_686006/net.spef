*SPEF "ieee 1481-1999"
*DESIGN "case_s11_686006"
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
*13 sink11

*PORTS
in I

*D_NET *1 0.139345
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0124904
2 *1:1 0.0130127
3 *3:A1 0.00251614
4 *1:2 0.006321
5 *4:A2 0.00483478
6 *1:3 0.00826091
7 *5:A1 0.0028761
8 *1:4 0.00915684
9 *6:A 0.00478365
10 *1:5 0.0153323
11 *7:A 0.00369495
12 *1:6 0.00622986
13 *8:B1 0.00177278
14 *1:7 0.00670462
15 *9:A 0.00321737
16 *1:8 0.00460856
17 *10:A 0.00273932
18 *1:9 0.00626186
19 *11:B1 0.00359973
20 *1:10 0.00852878
21 *12:A1 0.00482319
22 *1:11 0.00481492
23 *13:A1 0.00276462
*RES
1 *2:Y *1:1 63.6185
2 *1:1 *3:A1 53.0204
3 *1:1 *1:2 31.318
4 *1:2 *4:A2 101.879
5 *2:Y *1:3 70.2653
6 *1:3 *5:A1 60.6055
7 *1:1 *1:4 52.7634
8 *1:4 *6:A 100.802
9 *2:Y *1:5 73.2187
10 *1:5 *7:A 77.8604
11 *1:5 *1:6 93.9201
12 *1:6 *8:B1 37.3563
13 *1:1 *1:7 73.4839
14 *1:7 *9:A 67.7967
15 *1:4 *1:8 39.3889
16 *1:8 *10:A 57.7233
17 *2:Y *1:9 56.0967
18 *1:9 *11:B1 75.8539
19 *1:5 *1:10 78.0847
20 *1:10 *12:A1 101.635
21 *1:3 *1:11 43.2041
22 *1:11 *13:A1 58.2564
*END
