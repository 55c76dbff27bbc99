*SPEF "ieee 1481-1999"
*DESIGN "case_s14_765196"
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
*15 sink13
*16 sink14

*PORTS
in I

*D_NET *1 0.504306
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:A I *D sky130_fd_sc_hd__inv_8
*I *16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0298835
2 *1:1 0.0640162
3 *3:A 0.0100551
4 *1:2 0.0430492
5 *4:A 0.00864701
6 *1:3 0.0222616
7 *5:A 0.00623138
8 *1:4 0.0223436
9 *6:A 0.0103936
10 *1:5 0.014077
11 *7:A1 0.00896997
12 *1:6 0.0312906
13 *8:A 0.0122358
14 *1:7 0.0205368
15 *9:B 0.0129987
16 *1:8 0.0140749
17 *10:B1 0.00701823
18 *1:9 0.0153093
19 *11:A 0.00606693
20 *1:10 0.01871
21 *12:A 0.0078248
22 *1:11 0.018501
23 *13:A 0.00963551
24 *1:12 0.0221022
25 *14:A 0.00993058
26 *1:13 0.0185232
27 *15:A 0.0135346
28 *1:14 0.0167873
29 *16:B 0.00929759
*RES
1 *2:Y *1:1 281.171
2 *1:1 *3:A 211.882
3 *2:Y *1:2 266.844
4 *1:2 *4:A 182.211
5 *1:1 *1:3 178.947
6 *1:3 *5:A 131.308
7 *1:2 *1:4 251.81
8 *1:4 *6:A 219.016
9 *1:2 *1:5 107.615
10 *1:5 *7:A1 189.016
11 *1:1 *1:6 252.828
12 *1:6 *8:A 257.834
13 *1:3 *1:7 158.844
14 *1:7 *9:B 273.909
15 *1:6 *1:8 148.698
16 *1:8 *10:B1 147.889
17 *1:1 *1:9 194.757
18 *1:9 *11:A 127.843
19 *1:1 *1:10 229.373
20 *1:10 *12:A 164.885
21 *2:Y *1:11 81.6932
22 *1:11 *13:A 203.041
23 *1:2 *1:12 98.6582
24 *1:12 *14:A 209.258
25 *1:11 *1:13 105.121
26 *1:13 *15:A 285.203
27 *1:12 *1:14 157.824
28 *1:14 *16:B 195.92
*END
