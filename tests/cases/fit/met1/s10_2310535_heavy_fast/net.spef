*SPEF "ieee 1481-1999"
*DESIGN "case_s10_2310535_heavy_fast"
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
*11 sink9
*12 sink10

*PORTS
in I

*D_NET *1 0.050258
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00232476
2 *1:1 0.00332881
3 *3:B 0.000655633
4 *1:2 0.00394704
5 *4:A 0.0010893
6 *1:3 0.00476848
7 *5:A 0.00147863
8 *1:4 0.00176634
9 *6:A 0.00112877
10 *1:5 0.00336442
11 *7:A2 0.000891303
12 *1:6 0.00288242
13 *8:A 0.00114345
14 *1:7 0.00343328
15 *9:A1 0.0015051
16 *1:8 0.00454187
17 *10:A 0.00184775
18 *1:9 0.0030333
19 *11:B 0.00167737
20 *1:10 0.00371417
21 *12:B1 0.00173581
*RES
1 *2:Y *1:1 15.6987
2 *1:1 *3:B 13.8156
3 *2:Y *1:2 17.819
4 *1:2 *4:A 22.9538
5 *1:2 *1:3 14.2011
6 *1:3 *5:A 31.1578
7 *1:3 *1:4 13.4349
8 *1:4 *6:A 23.7856
9 *2:Y *1:5 15.47
10 *1:5 *7:A2 18.7816
11 *1:5 *1:6 36.6437
12 *1:6 *8:A 24.0949
13 *1:1 *1:7 40.6308
14 *1:7 *9:A1 31.7157
15 *1:2 *1:8 28.1987
16 *1:8 *10:A 38.9359
17 *1:8 *1:9 28.5722
18 *1:9 *11:B 35.3458
19 *1:3 *1:10 41.6882
20 *1:10 *12:B1 36.5773
*END
