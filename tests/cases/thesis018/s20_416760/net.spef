*SPEF "ieee 1481-1999"
*DESIGN "case_s20_416760"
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

*D_NET *1 0.278793
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_2
*I *15:A I *D sky130_fd_sc_hd__inv_4
*I *16:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A I *D sky130_fd_sc_hd__inv_2
*I *19:A I *D sky130_fd_sc_hd__inv_4
*I *20:A I *D sky130_fd_sc_hd__inv_4
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0087943
2 *1:1 0.0157432
3 *3:A1 0.00369096
4 *1:2 0.0106967
5 *4:A 0.0035873
6 *1:3 0.0133186
7 *5:A 0.00469568
8 *1:4 0.0111587
9 *6:A 0.00337524
10 *1:5 0.0183285
11 *7:A 0.00210089
12 *1:6 0.0060756
13 *8:A 0.00357898
14 *1:7 0.00771046
15 *9:B 0.00233999
16 *1:8 0.0182532
17 *10:B 0.00458154
18 *1:9 0.00757257
19 *11:B 0.00527789
20 *1:10 0.00980676
21 *12:A 0.00207583
22 *1:11 0.0191215
23 *13:B1 0.0043154
24 *1:12 0.00774104
25 *14:A 0.00479199
26 *1:13 0.00639771
27 *15:A 0.0040786
28 *1:14 0.00590123
29 *16:A1 0.00172476
30 *1:15 0.0121551
31 *17:A2 0.0036447
32 *1:16 0.00669005
33 *18:A 0.00317991
34 *1:17 0.00604729
35 *19:A 0.0013995
36 *1:18 0.00930897
37 *20:A 0.00319969
38 *1:19 0.00445396
39 *21:A 0.0025013
40 *1:20 0.00543316
41 *22:A 0.0039443
*RES
1 *2:Y *1:1 8.53918
2 *1:1 *3:A1 6.36302
3 *1:1 *1:2 2.9978
4 *1:2 *4:A 6.18432
5 *2:Y *1:3 6.62175
6 *1:3 *5:A 8.09512
7 *1:1 *1:4 4.93643
8 *1:4 *6:A 5.81874
9 *1:4 *1:5 8.48186
10 *1:5 *7:A 3.62182
11 *1:1 *1:6 4.30404
12 *1:6 *8:A 6.16998
13 *1:2 *1:7 9.25842
14 *1:7 *9:B 4.03403
15 *1:5 *1:8 6.36207
16 *1:8 *10:B 7.89834
17 *1:8 *1:9 3.95591
18 *1:9 *11:B 9.09881
19 *1:3 *1:10 8.24372
20 *1:10 *12:A 3.57862
21 *1:5 *1:11 9.13355
22 *1:11 *13:B1 7.43953
23 *1:10 *1:12 5.08402
24 *1:12 *14:A 8.26114
25 *1:5 *1:13 3.99803
26 *1:13 *15:A 7.0313
27 *1:8 *1:14 7.20002
28 *1:14 *16:A1 2.9734
29 *1:11 *1:15 6.65892
30 *1:15 *17:A2 6.28327
31 *1:8 *1:16 6.05131
32 *1:16 *18:A 5.482
33 *1:15 *1:17 8.01256
34 *1:17 *19:A 2.41267
35 *1:11 *1:18 7.1658
36 *1:18 *20:A 5.5161
37 *1:18 *1:19 3.36629
38 *1:19 *21:A 4.31211
39 *1:11 *1:20 2.56671
40 *1:20 *22:A 6.79978
*END
