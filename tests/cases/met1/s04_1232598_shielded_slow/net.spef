*SPEF "ieee 1481-1999"
*DESIGN "case_s04_1232598_shielded_slow"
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

*PORTS
in I

*D_NET *1 0.207556
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0240371
2 *1:1 0.0519286
3 *3:A 0.0149451
4 *1:2 0.0218764
5 *4:B 0.00607002
6 *1:3 0.028922
7 *5:A 0.0119722
8 *1:4 0.0298035
9 *6:A2 0.0180006
*RES
1 *2:Y *1:1 422.151
2 *1:1 *3:A 314.924
3 *2:Y *1:2 84.3615
4 *1:2 *4:B 127.908
5 *1:1 *1:3 357.17
6 *1:3 *5:A 252.279
7 *1:2 *1:4 248.712
8 *1:4 *6:A2 379.312
*END
