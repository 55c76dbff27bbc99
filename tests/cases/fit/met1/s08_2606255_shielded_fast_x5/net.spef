*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2606255_shielded_fast_x5"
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

*D_NET *1 0.22323
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0459117
2 *1:1 0.0934433
3 *3:A 0.04445
4 *1:2 0.00552345
5 *4:A 0.00185871
6 *1:3 0.00709435
7 *5:A 0.00178142
8 *1:4 0.00463994
9 *6:A 0.00177298
10 *1:5 0.00354436
11 *7:A 0.00146286
12 *1:6 0.00255628
13 *8:A 0.00134845
14 *1:7 0.00219496
15 *9:B 0.00128393
16 *1:8 0.00280398
17 *10:B 0.00155944
*RES
1 *2:Y *1:1 967.458
2 *1:1 *3:A 936.657
3 *1:1 *1:2 42.2624
4 *1:2 *4:A 39.167
5 *1:1 *1:3 22.6709
6 *1:3 *5:A 37.5383
7 *1:2 *1:4 34.9614
8 *1:4 *6:A 37.3604
9 *1:3 *1:5 43.8617
10 *1:5 *7:A 30.8255
11 *1:4 *1:6 25.4516
12 *1:6 *8:A 28.4146
13 *1:3 *1:7 19.1973
14 *1:7 *9:B 27.0552
15 *1:3 *1:8 26.225
16 *1:8 *10:B 32.8608
*END
