*SPEF "ieee 1481-1999"
*DESIGN "case_s20_1208841_heavy_slow"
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

*PORTS
in I

*D_NET *1 0.436395
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_2
*I *16:B I *D sky130_fd_sc_hd__nand2_1
*I *17:A I *D sky130_fd_sc_hd__inv_4
*I *18:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *20:B I *D sky130_fd_sc_hd__nand2_1
*I *21:B I *D sky130_fd_sc_hd__nand2_1
*I *22:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0425489
2 *1:1 0.0219911
3 *3:A 0.00473796
4 *1:2 0.0174941
5 *4:A1 0.00632243
6 *1:3 0.0116701
7 *5:A 0.003674
8 *1:4 0.0144628
9 *6:A2 0.00211765
10 *1:5 0.0108237
11 *7:A2 0.00675267
12 *1:6 0.0181661
13 *8:A 0.00622475
14 *1:7 0.0133707
15 *9:A 0.00666625
16 *1:8 0.00973152
17 *10:A 0.00661916
18 *1:9 0.00842531
19 *11:A 0.00611603
20 *1:10 0.0269733
21 *12:A 0.00809779
22 *1:11 0.0104185
23 *13:A2 0.00273777
24 *1:12 0.0131972
25 *14:B1 0.0037975
26 *1:13 0.0208062
27 *15:A 0.0061229
28 *1:14 0.0116404
29 *16:B 0.00775678
30 *1:15 0.0107316
31 *17:A 0.0069632
32 *1:16 0.0156335
33 *18:B1 0.00828317
34 *1:17 0.0075011
35 *19:A2 0.00308548
36 *1:18 0.00872566
37 *20:B 0.00568447
38 *1:19 0.0135529
39 *21:B 0.00731274
40 *1:20 0.0123224
41 *22:A 0.00713532
*RES
1 *2:Y *1:1 113.038
2 *1:1 *3:A 99.8389
3 *1:1 *1:2 92.5589
4 *1:2 *4:A1 133.227
5 *2:Y *1:3 168.494
6 *1:3 *5:A 77.419
7 *2:Y *1:4 174.354
8 *1:4 *6:A2 44.6235
9 *1:4 *1:5 85.7844
10 *1:5 *7:A2 142.293
11 *2:Y *1:6 108.138
12 *1:6 *8:A 131.169
13 *2:Y *1:7 75.692
14 *1:7 *9:A 140.472
15 *1:7 *1:8 65.584
16 *1:8 *10:A 139.48
17 *1:1 *1:9 48.6614
18 *1:9 *11:A 128.878
19 *1:2 *1:10 142.851
20 *1:10 *12:A 170.638
21 *1:10 *1:11 161.85
22 *1:11 *13:A2 57.6906
23 *2:Y *1:12 101.992
24 *1:12 *14:B1 80.0213
25 *1:12 *1:13 96.0789
26 *1:13 *15:A 129.022
27 *1:13 *1:14 81.8362
28 *1:14 *16:B 163.452
29 *1:6 *1:15 79.4077
30 *1:15 *17:A 146.729
31 *2:Y *1:16 154.887
32 *1:16 *18:B1 174.544
33 *1:10 *1:17 93.0466
34 *1:17 *19:A2 65.0176
35 *1:6 *1:18 64.0842
36 *1:18 *20:B 119.784
37 *1:13 *1:19 131.493
38 *1:19 *21:B 154.095
39 *1:1 *1:20 109.302
40 *1:20 *22:A 150.356
*END
