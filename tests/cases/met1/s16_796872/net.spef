*SPEF "ieee 1481-1999"
*DESIGN "case_s16_796872"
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

*PORTS
in I

*D_NET *1 0.374314
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:A I *D sky130_fd_sc_hd__inv_1
*I *15:A I *D sky130_fd_sc_hd__nand2_1
*I *16:A I *D sky130_fd_sc_hd__inv_1
*I *17:A I *D sky130_fd_sc_hd__inv_4
*I *18:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0159932
2 *1:1 0.0487905
3 *3:A2 0.00511713
4 *1:2 0.027383
5 *4:A1 0.00375742
6 *1:3 0.0386545
7 *5:A 0.00871375
8 *1:4 0.0155076
9 *6:A 0.0038613
10 *1:5 0.02693
11 *7:A 0.00517889
12 *1:6 0.00786023
13 *8:A 0.0051338
14 *1:7 0.0124514
15 *9:A 0.00279127
16 *1:8 0.00735763
17 *10:A 0.0030745
18 *1:9 0.0153737
19 *11:B 0.00683537
20 *1:10 0.0170468
21 *12:A 0.00957811
22 *1:11 0.00695424
23 *13:A 0.00378135
24 *1:12 0.00888375
25 *14:A 0.00269416
26 *1:13 0.0118523
27 *15:A 0.00384043
28 *1:14 0.0129153
29 *16:A 0.00573153
30 *1:15 0.010147
31 *17:A 0.00399747
32 *1:16 0.00974689
33 *18:A 0.00637918
*RES
1 *2:Y *1:1 207.426
2 *1:1 *3:A2 107.829
3 *1:1 *1:2 204.652
4 *1:2 *4:A1 79.1767
5 *1:2 *1:3 113.268
6 *1:3 *5:A 183.617
7 *1:3 *1:4 187.96
8 *1:4 *6:A 81.3657
9 *1:3 *1:5 199.26
10 *1:5 *7:A 109.13
11 *1:4 *1:6 57.4518
12 *1:6 *8:A 108.18
13 *1:1 *1:7 203.559
14 *1:7 *9:A 58.818
15 *1:5 *1:8 90.2546
16 *1:8 *10:A 64.7862
17 *1:2 *1:9 179.921
18 *1:9 *11:B 144.036
19 *1:1 *1:10 86.4172
20 *1:10 *12:A 201.831
21 *1:1 *1:11 66.8597
22 *1:11 *13:A 79.681
23 *1:3 *1:12 130.428
24 *1:12 *14:A 56.7717
25 *1:5 *1:13 168.827
26 *1:13 *15:A 80.9261
27 *1:1 *1:14 151.378
28 *1:14 *16:A 120.776
29 *2:Y *1:15 129.584
30 *1:15 *17:A 84.2351
31 *1:10 *1:16 70.9648
32 *1:16 *18:A 134.423
*END
