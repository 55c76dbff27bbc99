*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2044387_light_fast"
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

*D_NET *1 0.00799345
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.000611624
2 *1:1 0.0015762
3 *3:A 0.000534927
4 *1:2 0.00211797
5 *4:A1 0.000425883
6 *1:3 0.00199464
7 *5:A 0.000732203
*RES
1 *2:Y *1:1 1.05441
2 *1:1 *3:A 0.922186
3 *1:1 *1:2 0.740692
4 *1:2 *4:A1 0.7342
5 *1:2 *1:3 2.17638
6 *1:3 *5:A 1.26228
*END
