*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2125710_light_slow"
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

*D_NET *1 0.0221136
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00317683
2 *1:1 0.004761
3 *3:A 0.00115189
4 *1:2 0.00441151
5 *4:A2 0.00276592
6 *1:3 0.00396217
7 *5:A 0.0018843
*RES
1 *2:Y *1:1 2.63978
2 *1:1 *3:A 1.9858
3 *2:Y *1:2 2.83692
4 *1:2 *4:A2 4.76831
5 *1:1 *1:3 3.58215
6 *1:3 *5:A 3.24844
*END
