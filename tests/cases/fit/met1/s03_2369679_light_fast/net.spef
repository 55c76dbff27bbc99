*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2369679_light_fast"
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

*D_NET *1 0.0010541
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000147968
2 *1:1 0.000256942
3 *3:B 6.35559e-05
4 *1:2 0.000214008
5 *4:A1 9.79373e-05
6 *1:3 0.000172169
7 *5:A2 0.000101516
*RES
1 *2:Y *1:1 1.62918
2 *1:1 *3:B 1.33926
3 *1:1 *1:2 2.44586
4 *1:2 *4:A1 2.06375
5 *2:Y *1:3 1.48881
6 *1:3 *5:A2 2.13916
*END
