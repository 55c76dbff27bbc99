*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2332714_shielded_slow"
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

*D_NET *1 0.137825
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0282469
2 *1:1 0.000635902
3 *3:A 0.000172244
4 *1:2 0.000610329
5 *4:A 0.000326645
6 *1:3 0.0679502
7 *5:B 0.0398832
*RES
1 *2:Y *1:1 3.79242
2 *1:1 *3:A 3.62954
3 *1:1 *1:2 5.97784
4 *1:2 *4:A 6.88309
5 *2:Y *1:3 591.43
6 *1:3 *5:B 840.424
*END
