*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2635827_shielded_fast_x10"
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

*D_NET *1 0.854341
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.114951
2 *1:1 0.108654
3 *3:A2 0.0306069
4 *1:2 0.100528
5 *4:B1 0.0132226
6 *1:3 0.10858
7 *5:A 0.0326338
8 *1:4 0.0627298
9 *6:A 0.014601
10 *1:5 0.0637411
11 *7:A 0.0256703
12 *1:6 0.0372723
13 *8:A 0.0146665
14 *1:7 0.035867
15 *9:B1 0.0170695
16 *1:8 0.0539717
17 *10:A2 0.0195754
*RES
1 *2:Y *1:1 603.027
2 *1:1 *3:A2 644.952
3 *1:1 *1:2 1041.59
4 *1:2 *4:B1 278.629
5 *1:2 *1:3 798.116
6 *1:3 *5:A 687.664
7 *2:Y *1:4 618.073
8 *1:4 *6:A 307.674
9 *1:3 *1:5 802.234
10 *1:5 *7:A 540.927
11 *2:Y *1:6 476.353
12 *1:6 *8:A 309.054
13 *1:4 *1:7 396.102
14 *1:7 *9:B1 359.691
15 *2:Y *1:8 724.802
16 *1:8 *10:A2 412.496
*END
