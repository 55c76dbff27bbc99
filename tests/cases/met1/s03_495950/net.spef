*SPEF "ieee 1481-1999"
*DESIGN "case_s03_495950"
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

*D_NET *1 0.0216322
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0040007
2 *1:1 0.0046287
3 *3:A 0.00197921
4 *1:2 0.00363538
5 *4:A 0.000857299
6 *1:3 0.00397888
7 *5:A 0.00255201
*RES
1 *2:Y *1:1 55.8305
2 *1:1 *3:A 41.7061
3 *2:Y *1:2 28.4728
4 *1:2 *4:A 18.0651
5 *1:2 *1:3 30.0672
6 *1:3 *5:A 53.7762
*END
