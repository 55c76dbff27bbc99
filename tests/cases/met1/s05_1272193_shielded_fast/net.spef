*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1272193_shielded_fast"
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

*D_NET *1 0.646694
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.0419074
2 *1:1 0.0878262
3 *3:A 0.0471526
4 *1:2 0.137831
5 *4:A2 0.0781824
6 *1:3 0.115783
7 *5:A 0.0588667
8 *1:4 0.0392005
9 *6:A1 0.0361654
10 *1:5 0.00265766
11 *7:A 0.00112094
*RES
1 *2:Y *1:1 857.08
2 *1:1 *3:A 993.604
3 *2:Y *1:2 25.9983
4 *1:2 *4:A2 1647.47
5 *1:2 *1:3 1199.35
6 *1:3 *5:A 1240.45
7 *1:2 *1:4 31.5759
8 *1:4 *6:A1 762.081
9 *1:4 *1:5 32.3818
10 *1:5 *7:A 23.6207
*END
