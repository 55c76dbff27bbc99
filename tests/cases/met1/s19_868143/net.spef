*SPEF "ieee 1481-1999"
*DESIGN "case_s19_868143"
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
*17 sink15
*18 sink16
*19 sink17
*20 sink18
*21 sink19

*PORTS
in I

*D_NET *1 0.706182
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__nand2_1
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:A I *D sky130_fd_sc_hd__nand2_1
*I *18:B I *D sky130_fd_sc_hd__nand2_1
*I *19:A I *D sky130_fd_sc_hd__inv_2
*I *20:B I *D sky130_fd_sc_hd__nand2_1
*I *21:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0170938
2 *1:1 0.0461272
3 *3:B 0.0120828
4 *1:2 0.0501303
5 *4:A 0.0139749
6 *1:3 0.0374808
7 *5:B1 0.00826915
8 *1:4 0.0379124
9 *6:A 0.0109447
10 *1:5 0.0360782
11 *7:A2 0.0106947
12 *1:6 0.0172882
13 *8:A 0.0101938
14 *1:7 0.0310455
15 *9:B 0.00515217
16 *1:8 0.0303715
17 *10:A 0.00464728
18 *1:9 0.0236037
19 *11:A 0.0108159
20 *1:10 0.0359246
21 *12:B 0.00461918
22 *1:11 0.0148177
23 *13:A1 0.00715223
24 *1:12 0.0196891
25 *14:A1 0.00957323
26 *1:13 0.0167595
27 *15:A 0.00602239
28 *1:14 0.0300478
29 *16:A 0.0140128
30 *1:15 0.0175083
31 *17:A 0.00847788
32 *1:16 0.0196449
33 *18:B 0.00716384
34 *1:17 0.0201968
35 *19:A 0.009451
36 *1:18 0.0115882
37 *20:B 0.00514415
38 *1:19 0.0212158
39 *21:B 0.0132659
*RES
1 *2:Y *1:1 247.409
2 *1:1 *3:B 254.61
3 *1:1 *1:2 171.328
4 *1:2 *4:A 294.482
5 *1:1 *1:3 162.862
6 *1:3 *5:B1 174.248
7 *1:2 *1:4 160.019
8 *1:4 *6:A 230.629
9 *2:Y *1:5 112.794
10 *1:5 *7:A2 225.36
11 *1:5 *1:6 149.493
12 *1:6 *8:A 214.805
13 *1:4 *1:7 195.084
14 *1:7 *9:B 108.567
15 *1:5 *1:8 272.598
16 *1:8 *10:A 97.928
17 *1:8 *1:9 269.466
18 *1:9 *11:A 227.915
19 *1:7 *1:10 160.255
20 *1:10 *12:B 97.336
21 *1:10 *1:11 161.527
22 *1:11 *13:A1 150.713
23 *1:4 *1:12 213.163
24 *1:12 *14:A1 201.728
25 *1:3 *1:13 226.254
26 *1:13 *15:A 126.904
27 *1:10 *1:14 337.891
28 *1:14 *16:A 295.28
29 *1:7 *1:15 190.289
30 *1:15 *17:A 178.647
31 *1:2 *1:16 263.003
32 *1:16 *18:B 150.957
33 *1:3 *1:17 226.437
34 *1:17 *19:A 199.153
35 *1:1 *1:18 135.789
36 *1:18 *20:B 108.398
37 *1:2 *1:19 167.521
38 *1:19 *21:B 279.54
*END
