*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2487967_shielded_fast_x5"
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

*PORTS
in I

*D_NET *1 0.634247
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.0674439
2 *1:1 0.14778
3 *3:A1 0.00842035
4 *1:2 0.025157
5 *4:A 0.0161059
6 *1:3 0.0531565
7 *5:A 0.00860204
8 *1:4 0.11329
9 *6:A 0.0611636
10 *1:5 0.0284288
11 *7:A 0.015479
12 *1:6 0.0290157
13 *8:A 0.00540088
14 *1:7 0.0194798
15 *9:A 0.0123613
16 *1:8 0.0164147
17 *10:A 0.00654734
*RES
1 *2:Y *1:1 1421.19
2 *1:1 *3:A1 177.435
3 *1:1 *1:2 190.725
4 *1:2 *4:A 339.386
5 *1:1 *1:3 226.289
6 *1:3 *5:A 181.263
7 *1:1 *1:4 1098.41
8 *1:4 *6:A 1288.85
9 *1:3 *1:5 272.879
10 *1:5 *7:A 326.176
11 *1:3 *1:6 289.687
12 *1:6 *8:A 113.808
13 *1:3 *1:7 150.003
14 *1:7 *9:A 260.479
15 *1:6 *1:8 207.927
16 *1:8 *10:A 137.966
*END
