*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1002947_light_fast"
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

*D_NET *1 0.023372
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00257028
2 *1:1 0.00502791
3 *3:A 0.00195851
4 *1:2 0.00163304
5 *4:A 0.000840561
6 *1:3 0.00268325
7 *5:A1 0.0017828
8 *1:4 0.00219868
9 *6:A 0.00084314
10 *1:5 0.00239911
11 *7:A 0.00143471
*RES
1 *2:Y *1:1 17.1402
2 *1:1 *3:A 41.2701
3 *2:Y *1:2 16.6992
4 *1:2 *4:A 17.7124
5 *1:1 *1:3 18.9745
6 *1:3 *5:A1 37.5673
7 *1:1 *1:4 28.564
8 *1:4 *6:A 17.7668
9 *2:Y *1:5 20.322
10 *1:5 *7:A 30.2323
*END
