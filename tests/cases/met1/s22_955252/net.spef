*SPEF "ieee 1481-1999"
*DESIGN "case_s22_955252"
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
*22 sink20
*23 sink21
*24 sink22

*PORTS
in I

*D_NET *1 0.00600298
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_4
*I *15:A I *D sky130_fd_sc_hd__inv_1
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:A I *D sky130_fd_sc_hd__inv_2
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:B I *D sky130_fd_sc_hd__nand2_1
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A I *D sky130_fd_sc_hd__inv_4
*I *23:A I *D sky130_fd_sc_hd__inv_1
*I *24:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.000208838
2 *1:1 0.000224338
3 *3:A1 7.60645e-05
4 *1:2 0.00032032
5 *4:A 5.80013e-05
6 *1:3 0.000197661
7 *5:A 6.03859e-05
8 *1:4 0.000261002
9 *6:B1 6.11487e-05
10 *1:5 0.000454544
11 *7:A 7.87279e-05
12 *1:6 0.000401133
13 *8:A 5.7189e-05
14 *1:7 0.000200976
15 *9:A2 6.58613e-05
16 *1:8 0.000227937
17 *10:A 7.5701e-05
18 *1:9 0.000133365
19 *11:A 5.77853e-05
20 *1:10 0.000127337
21 *12:A 7.35749e-05
22 *1:11 0.000149626
23 *13:A 7.84069e-05
24 *1:12 0.000201777
25 *14:A 6.72896e-05
26 *1:13 0.00021166
27 *15:A 7.80562e-05
28 *1:14 0.000133181
29 *16:A 7.42445e-05
30 *1:15 0.000154157
31 *17:A 7.48737e-05
32 *1:16 0.000116219
33 *18:A2 6.38826e-05
34 *1:17 0.000121878
35 *19:A1 6.64648e-05
36 *1:18 0.000130271
37 *20:B 6.02278e-05
38 *1:19 0.000143211
39 *21:A 6.87997e-05
40 *1:20 0.000137151
41 *22:A 5.90769e-05
42 *1:21 0.00011808
43 *23:A 6.24955e-05
44 *1:22 0.000143145
45 *24:A 6.69143e-05
*RES
1 *2:Y *1:1 1.52785
2 *1:1 *3:A1 1.60284
3 *2:Y *1:2 1.48553
4 *1:2 *4:A 1.22221
5 *2:Y *1:3 1.38729
6 *1:3 *5:A 1.27246
7 *1:2 *1:4 1.43852
8 *1:4 *6:B1 1.28853
9 *1:3 *1:5 1.50538
10 *1:5 *7:A 1.65896
11 *1:1 *1:6 1.5966
12 *1:6 *8:A 1.20509
13 *1:5 *1:7 1.48919
14 *1:7 *9:A2 1.38784
15 *1:4 *1:8 1.63994
16 *1:8 *10:A 1.59518
17 *1:6 *1:9 1.59263
18 *1:9 *11:A 1.21766
19 *1:4 *1:10 1.13287
20 *1:10 *12:A 1.55038
21 *1:2 *1:11 1.50074
22 *1:11 *13:A 1.6522
23 *1:7 *1:12 1.35797
24 *1:12 *14:A 1.41794
25 *1:5 *1:13 1.64765
26 *1:13 *15:A 1.64481
27 *1:6 *1:14 1.24191
28 *1:14 *16:A 1.56449
29 *1:5 *1:15 1.67067
30 *1:15 *17:A 1.57775
31 *1:2 *1:16 1.10283
32 *1:16 *18:A2 1.34614
33 *1:13 *1:17 1.16768
34 *1:17 *19:A1 1.40056
35 *1:12 *1:18 1.47596
36 *1:18 *20:B 1.26913
37 *1:8 *1:19 1.56799
38 *1:19 *21:A 1.44976
39 *1:6 *1:20 1.6452
40 *1:20 *22:A 1.24488
41 *1:6 *1:21 1.17129
42 *1:21 *23:A 1.31691
43 *1:5 *1:22 1.60635
44 *1:22 *24:A 1.41003
*END
