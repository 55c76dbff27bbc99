*SPEF "ieee 1481-1999"
*DESIGN "split"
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

*3 near_load
*4 far_load

*PORTS
in I
out O

*D_NET *1 0.010
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.001
2 *1:1 0.002
3 *1:2 0.001
4 *3:A 0.002
5 *4:A 0.004
*RES
1 *2:Y *1:1 50
2 *1:1 *3:A 300
3 *1:1 *1:2 120
4 *1:2 *4:A 80
*END
