*SPEF "ieee 1481-1999"
*DESIGN "case_s03_488031"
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

*PORTS
in I

*D_NET *1 0.0341592
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00795365
2 *1:1 0.00968787
3 *3:A 0.00200566
4 *1:2 0.00566898
5 *4:A2 0.00191201
6 *1:3 0.00547971
7 *5:A 0.0014513
*RES
1 *2:Y *1:1 82.7132
2 *1:1 *3:A 42.2634
3 *1:1 *1:2 79.1674
4 *1:2 *4:A2 40.29
5 *2:Y *1:3 84.8871
6 *1:3 *5:A 30.5819
*END
