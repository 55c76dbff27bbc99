*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1248436_light_fast"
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
*6 sink4
*7 sink5

*PORTS
in I

*D_NET *1 0.0525303
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0080147
2 *1:1 0.00267416
3 *3:A 0.00136087
4 *1:2 0.00627489
5 *4:A2 0.00372781
6 *1:3 0.00881032
7 *5:A 0.00340783
8 *1:4 0.00606748
9 *6:A2 0.00197703
10 *1:5 0.00652874
11 *7:A 0.00368645
*RES
1 *2:Y *1:1 2.26404
2 *1:1 *3:A 2.34608
3 *2:Y *1:2 4.39103
4 *1:2 *4:A2 6.42655
5 *2:Y *1:3 2.2619
6 *1:3 *5:A 5.87493
7 *1:3 *1:4 7.05172
8 *1:4 *6:A2 3.40831
9 *2:Y *1:5 4.89997
10 *1:5 *7:A 6.35525
*END
