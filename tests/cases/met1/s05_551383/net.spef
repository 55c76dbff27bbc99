*SPEF "ieee 1481-1999"
*DESIGN "case_s05_551383"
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

*PORTS
in I

*D_NET *1 0.0052355
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00054093
2 *1:1 0.00102715
3 *3:A1 0.000255517
4 *1:2 0.000697889
5 *4:B1 0.000248652
6 *1:3 0.000549212
7 *5:A2 0.000253785
8 *1:4 0.000532897
9 *6:A2 0.000280035
10 *1:5 0.000555266
11 *7:A 0.00029417
*RES
1 *2:Y *1:1 6.07022
2 *1:1 *3:A1 5.3843
3 *1:1 *1:2 3.96451
4 *1:2 *4:B1 5.23963
5 *1:1 *1:3 6.22529
6 *1:3 *5:A2 5.34778
7 *2:Y *1:4 5.32833
8 *1:4 *6:A2 5.90094
9 *1:2 *1:5 5.50185
10 *1:5 *7:A 6.19879
*END
