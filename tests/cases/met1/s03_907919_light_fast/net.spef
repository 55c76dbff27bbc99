*SPEF "ieee 1481-1999"
*DESIGN "case_s03_907919_light_fast"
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

*D_NET *1 0.0027429
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000528786
2 *1:1 0.000443251
3 *3:A 0.000148717
4 *1:2 0.000769679
5 *4:A 0.000264329
6 *1:3 0.000429618
7 *5:A1 0.00015852
*RES
1 *2:Y *1:1 6.20644
2 *1:1 *3:A 3.13379
3 *2:Y *1:2 4.9362
4 *1:2 *4:A 5.56997
5 *1:2 *1:3 5.7126
6 *1:3 *5:A1 3.34035
*END
