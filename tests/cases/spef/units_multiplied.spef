*SPEF "ieee 1481-1999"
*DESIGN "units"
*DATE "written for the unit test"
*VENDOR "Jetra"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 10 PS
*C_UNIT 10 FF
*R_UNIT 2 KOHM
*L_UNIT 1 MH

*NAME_MAP
*1 wire
*2 driver
*3 load

*PORTS
in I
out O

*D_NET *1 0.45
*CONN
*I *2:Y O *C 1.0 2.0 *L 0.001 *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*N *1:1 *C 3.0 4.0
*CAP
1 *2:Y 0.1
2 *1:1 0.2
3 *3:A 0.05
4 *1:1 other:7 0.1
*RES
1 *2:Y *1:1 0.025
2 *1:1 *3:A 0.01275
*END
