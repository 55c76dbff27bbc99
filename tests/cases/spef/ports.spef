*SPEF "ieee 1481-1999"
*DESIGN "ports"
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
*1 in
*2 out
*3 inner
*4 buffer

*PORTS
in I *C 0.0 5.0
out O *C 10.0 5.0

*D_NET *1 0.003
*CONN
*P *1 I *C 0.0 5.0
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1 0.001
2 *1:1 0.001
3 *4:A 0.001
*RES
1 *1 *1:1 10
2 *1:1 *4:A 20
*END

*D_NET *2 0.002
*CONN
*I *4:Y O *D sky130_fd_sc_hd__inv_1
*P *2 O *C 10.0 5.0
*CAP
1 *4:Y 0.001
2 *2 0.001
*RES
1 *4:Y *2 30
*END
