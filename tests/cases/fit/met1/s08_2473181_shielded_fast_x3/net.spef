*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2473181_shielded_fast_x3"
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
*8 sink6
*9 sink7
*10 sink8

*PORTS
in I

*D_NET *1 0.462676
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0472021
2 *1:1 0.0744779
3 *3:A1 0.0134977
4 *1:2 0.0816477
5 *4:A1 0.0058726
6 *1:3 0.0248949
7 *5:A2 0.0125412
8 *1:4 0.0187647
9 *6:A2 0.00605635
10 *1:5 0.0256337
11 *7:A1 0.013511
12 *1:6 0.0643662
13 *8:A2 0.0213334
14 *1:7 0.0164022
15 *9:A 0.0109657
16 *1:8 0.018485
17 *10:B1 0.00702373
*RES
1 *2:Y *1:1 485.34
2 *1:1 *3:A1 284.426
3 *1:1 *1:2 544.19
4 *1:2 *4:A1 123.748
5 *1:2 *1:3 260.319
6 *1:3 *5:A2 264.27
7 *2:Y *1:4 267.793
8 *1:4 *6:A2 127.62
9 *1:1 *1:5 255.45
10 *1:5 *7:A1 284.706
11 *1:2 *1:6 792.234
12 *1:6 *8:A2 449.541
13 *1:6 *1:7 114.558
14 *1:7 *9:A 231.071
15 *2:Y *1:8 241.514
16 *1:8 *10:B1 148.005
*END
