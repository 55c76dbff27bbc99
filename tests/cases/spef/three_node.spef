*SPEF "ieee 1481-1999"
*DESIGN "three_node"
*DATE "written for the unit test"
*VENDOR "Jetra"
*PROGRAM "hand"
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
*1 wire
*2 driver
*3 load

*PORTS
in I
out O
*D_NET *1 0.006
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.001
2 *1:1 0.002
3 *3:A 0.003
*RES
1 *2:Y *1:1 100
2 *1:1 *3:A 200
*END
