*SPEF "ieee 1481-1999"
*DESIGN "case_s12_963352_heavy_slow"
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
*13 sink11
*14 sink12

*PORTS
in I

*D_NET *1 0.163245
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0102907
2 *1:1 0.0152035
3 *3:A 0.00191771
4 *1:2 0.00736146
5 *4:B1 0.00279119
6 *1:3 0.00815125
7 *5:A 0.00138802
8 *1:4 0.00529625
9 *6:A 0.00149962
10 *1:5 0.00688769
11 *7:A1 0.00175215
12 *1:6 0.0186803
13 *8:A 0.00355242
14 *1:7 0.0117052
15 *9:A1 0.00428105
16 *1:8 0.0116298
17 *10:A 0.00445546
18 *1:9 0.00743561
19 *11:A 0.00471991
20 *1:10 0.0100309
21 *12:A 0.00172256
22 *1:11 0.00648045
23 *13:A2 0.00287085
24 *1:12 0.00861779
25 *14:A 0.00452306
*RES
1 *2:Y *1:1 6.17167
2 *1:1 *3:A 3.30604
3 *1:1 *1:2 7.87892
4 *1:2 *4:B1 4.81187
5 *2:Y *1:3 5.0238
6 *1:3 *5:A 2.39288
7 *2:Y *1:4 6.54519
8 *1:4 *6:A 2.58527
9 *1:1 *1:5 8.85341
10 *1:5 *7:A1 3.02063
11 *1:3 *1:6 6.63566
12 *1:6 *8:A 6.1242
13 *1:6 *1:7 8.11705
14 *1:7 *9:A1 7.38031
15 *1:6 *1:8 5.10425
16 *1:8 *10:A 7.681
17 *1:7 *1:9 4.68173
18 *1:9 *11:A 8.13688
19 *1:8 *1:10 7.26402
20 *1:10 *12:A 2.9696
21 *1:6 *1:11 6.22276
22 *1:11 *13:A2 4.9492
23 *1:10 *1:12 7.05911
24 *1:12 *14:A 7.79753
*END
