// comparator: met1 parasitics of designs/comparator/comparator.mapped.v, written by tclsh study/generate.tcl -design designs/comparator/comparator.mapped.v -top comparator -seed 4181 -out designs/comparator. Do not edit.
*SPEF "ieee 1481-1999"
*DESIGN "comparator"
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
*1 _00_
*2 _01_
*3 _02_
*4 _03_
*5 _04_
*6 _05_
*7 _06_
*8 _07_
*9 _08_
*10 _09_
*11 _10_
*12 _11_
*13 _12_
*14 _13_
*15 _14_
*16 _15_
*17 _16_
*18 _17_
*19 _18_
*20 _19_
*21 _20_
*22 _21_
*23 _22_
*24 _23_
*25 _24_
*26 _25_
*27 _26_
*28 _27_
*29 _28_
*30 _29_
*31 _30_
*32 _31_
*33 _32_
*34 a[0]
*35 a[1]
*36 a[2]
*37 a[3]
*38 b[0]
*39 b[1]
*40 b[2]
*41 b[3]
*42 equal
*43 greater
*44 less
*45 _33_
*46 _34_
*47 _35_
*48 _36_
*49 _37_
*50 _38_
*51 _39_
*52 _40_
*53 _41_
*54 _42_
*55 _43_
*56 _44_
*57 _45_
*58 _46_
*59 _47_
*60 _48_
*61 _49_
*62 _50_
*63 _51_
*64 _52_
*65 _53_
*66 _54_
*67 _55_
*68 _56_
*69 _57_
*70 _58_
*71 _59_
*72 _60_
*73 _61_
*74 _62_
*75 _63_
*76 _64_
*77 _65_
*78 _66_
*79 _67_
*80 _68_

*PORTS
a[0] I
a[1] I
a[2] I
a[3] I
b[0] I
b[1] I
b[2] I
b[3] I
equal O
greater O
less O

*D_NET *1 0.0121487
*CONN
*I *45:Y O *D sky130_fd_sc_hd__inv_1
*I *46:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *45:Y 0.00215966
2 *1:1 0.00607433
3 *46:A 0.00391467
*RES
1 *45:Y *1:1 45.5087
2 *1:1 *46:A 82.4904
*END

*D_NET *2 0.00167981
*CONN
*I *46:Y O *D sky130_fd_sc_hd__nand2_1
*I *49:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *46:Y 0.00050025
2 *2:1 0.000839907
3 *49:A 0.000339657
*RES
1 *46:Y *2:1 10.5413
2 *2:1 *49:A 7.15729
*END

*D_NET *3 0.00395534
*CONN
*I *47:Y O *D sky130_fd_sc_hd__inv_1
*I *48:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *47:Y 0.000850955
2 *3:1 0.00197767
3 *48:A 0.00112672
*RES
1 *47:Y *3:1 17.9314
2 *3:1 *48:A 23.7423
*END

*D_NET *4 0.0139717
*CONN
*I *48:Y O *D sky130_fd_sc_hd__nand2_1
*I *49:B I *D sky130_fd_sc_hd__nand2_1
*I *68:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *48:Y 0.00299364
2 *4:1 0.00579151
3 *49:B 0.00123741
4 *4:2 0.0027548
5 *68:A 0.00119433
*RES
1 *48:Y *4:1 63.0823
2 *4:1 *49:B 26.0748
3 *4:1 *4:2 32.8823
4 *4:2 *68:A 25.1671
*END

*D_NET *5 0.00191918
*CONN
*I *49:Y O *D sky130_fd_sc_hd__nand2_1
*I *50:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *49:Y 0.000447952
2 *5:1 0.000959589
3 *50:A 0.000511637
*RES
1 *49:Y *5:1 9.4393
2 *5:1 *50:A 10.7813
*END

*D_NET *6 0.00048577
*CONN
*I *50:Y O *D sky130_fd_sc_hd__inv_1
*I *57:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *50:Y 9.536e-05
2 *6:1 0.000242885
3 *57:A 0.000147525
*RES
1 *50:Y *6:1 2.00944
2 *6:1 *57:A 3.10867
*END

*D_NET *7 0.0334232
*CONN
*I *51:Y O *D sky130_fd_sc_hd__inv_1
*I *52:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *51:Y 0.0120868
2 *7:1 0.0167116
3 *52:A 0.00462482
*RES
1 *51:Y *7:1 254.695
2 *7:1 *52:A 97.4547
*END

*D_NET *8 0.0174949
*CONN
*I *52:Y O *D sky130_fd_sc_hd__nand2_1
*I *55:A I *D sky130_fd_sc_hd__nand2_1
*I *70:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *52:Y 0.00395382
2 *8:1 0.00481203
3 *55:A 0.00208873
4 *8:2 0.00393542
5 *70:B 0.0027049
*RES
1 *52:Y *8:1 57.3856
2 *8:1 *55:A 44.014
3 *52:Y *8:2 25.9297
4 *8:2 *70:B 56.998
*END

*D_NET *9 0.00948146
*CONN
*I *53:Y O *D sky130_fd_sc_hd__inv_1
*I *54:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *53:Y 0.00358941
2 *9:1 0.00474073
3 *54:A 0.00115132
*RES
1 *53:Y *9:1 75.6364
2 *9:1 *54:A 24.2607
*END

*D_NET *10 0.0256749
*CONN
*I *54:Y O *D sky130_fd_sc_hd__nand2_1
*I *55:B I *D sky130_fd_sc_hd__nand2_1
*I *69:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *54:Y 0.00371015
2 *10:1 0.0112075
3 *55:B 0.00360628
4 *10:2 0.00552105
5 *69:B 0.00162996
*RES
1 *54:Y *10:1 78.1808
2 *10:1 *55:B 75.9919
3 *10:1 *10:2 81.9936
4 *10:2 *69:B 34.3467
*END

*D_NET *11 0.00724798
*CONN
*I *55:Y O *D sky130_fd_sc_hd__nand2_1
*I *56:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *55:Y 0.00219839
2 *11:1 0.00362399
3 *56:A 0.0014256
*RES
1 *55:Y *11:1 46.3248
2 *11:1 *56:A 30.0403
*END

*D_NET *12 0.00118709
*CONN
*I *56:Y O *D sky130_fd_sc_hd__inv_1
*I *57:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *56:Y 0.000306665
2 *12:1 0.000593544
3 *57:B 0.000286879
*RES
1 *56:Y *12:1 6.46208
2 *12:1 *57:B 6.04515
*END

*D_NET *13 0.00813119
*CONN
*I *57:Y O *D sky130_fd_sc_hd__nand2_1
*I *58:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *57:Y 0.00181602
2 *13:1 0.00406559
3 *58:A 0.00224958
*RES
1 *57:Y *13:1 38.2674
2 *13:1 *58:A 47.4033
*END

*D_NET *14 0.0230484
*CONN
*I *58:Y O *D sky130_fd_sc_hd__inv_1
*I *66:A I *D sky130_fd_sc_hd__nand2_1
*I *71:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *58:Y 0.00193422
2 *14:1 0.00879429
3 *66:A 0.00258249
4 *14:2 0.00700748
5 *71:A1 0.0027299
*RES
1 *58:Y *14:1 40.7582
2 *14:1 *66:A 54.4185
3 *14:1 *14:2 90.1376
4 *14:2 *71:A1 57.5248
*END

*D_NET *15 0.0110748
*CONN
*I *59:Y O *D sky130_fd_sc_hd__inv_1
*I *65:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *59:Y 0.00356793
2 *15:1 0.0055374
3 *65:A1 0.00196947
*RES
1 *59:Y *15:1 75.1839
2 *15:1 *65:A1 41.5009
*END

*D_NET *16 0.00334526
*CONN
*I *60:Y O *D sky130_fd_sc_hd__inv_1
*I *61:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *60:Y 0.000844913
2 *16:1 0.00167263
3 *61:A 0.000827721
*RES
1 *60:Y *16:1 17.8041
2 *16:1 *61:A 17.4418
*END

*D_NET *17 0.0121818
*CONN
*I *61:Y O *D sky130_fd_sc_hd__nand2_1
*I *64:A I *D sky130_fd_sc_hd__nand2_1
*I *67:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *61:Y 0.00157486
2 *17:1 0.00419325
3 *64:A 0.00124265
4 *17:2 0.00327339
5 *67:A 0.00189765
*RES
1 *61:Y *17:1 33.1856
2 *17:1 *64:A 26.1854
3 *17:1 *17:2 28.9896
4 *17:2 *67:A 39.9876
*END

*D_NET *18 0.0709226
*CONN
*I *62:Y O *D sky130_fd_sc_hd__inv_1
*I *63:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *62:Y 0.0170988
2 *18:1 0.0354613
3 *63:A 0.0183625
*RES
1 *62:Y *18:1 360.308
2 *18:1 *63:A 386.937
*END

*D_NET *19 0.0308068
*CONN
*I *63:Y O *D sky130_fd_sc_hd__nand2_1
*I *64:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *63:Y 0.00395868
2 *19:1 0.0154034
3 *64:B 0.0114447
*RES
1 *63:Y *19:1 83.4178
2 *19:1 *64:B 241.164
*END

*D_NET *20 0.000619369
*CONN
*I *64:Y O *D sky130_fd_sc_hd__nand2_1
*I *65:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *64:Y 0.000184238
2 *20:1 0.000309685
3 *65:B1 0.000125446
*RES
1 *64:Y *20:1 3.8823
2 *20:1 *65:B1 2.64341
*END

*D_NET *21 0.0192751
*CONN
*I *65:Y O *D sky130_fd_sc_hd__a21oi_1
*I *66:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *65:Y 0.0063852
2 *21:1 0.00963755
3 *66:B 0.00325234
*RES
1 *65:Y *21:1 134.55
2 *21:1 *66:B 68.5338
*END

*D_NET *22 0.00359423
*CONN
*I *66:Y O *D sky130_fd_sc_hd__nand2_1
*I *72:B I *D sky130_fd_sc_hd__nand2_1
*I *75:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *76:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *66:Y 0.000501754
2 *22:1 0.000692468
3 *72:B 0.000364095
4 *22:2 0.000792829
5 *75:B1 0.000412241
6 *22:3 0.000519023
7 *76:A 0.000311816
*RES
1 *66:Y *22:1 6.91951
2 *22:1 *72:B 7.67226
3 *66:Y *22:2 3.6535
4 *22:2 *75:B1 8.68679
5 *22:2 *22:3 4.36629
6 *22:3 *76:A 6.57062
*END

*D_NET *23 0.002171
*CONN
*I *67:Y O *D sky130_fd_sc_hd__inv_1
*I *71:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *67:Y 0.00051677
2 *23:1 0.0010855
3 *71:A2 0.000568731
*RES
1 *67:Y *23:1 10.8894
2 *23:1 *71:A2 11.9844
*END

*D_NET *24 0.0129112
*CONN
*I *68:Y O *D sky130_fd_sc_hd__inv_1
*I *69:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *68:Y 0.00262521
2 *24:1 0.0064556
3 *69:A 0.00383039
*RES
1 *68:Y *24:1 55.3188
2 *24:1 *69:A 80.7144
*END

*D_NET *25 0.00066131
*CONN
*I *69:Y O *D sky130_fd_sc_hd__nand2_1
*I *70:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *69:Y 0.000155393
2 *25:1 0.000330655
3 *70:A 0.000175262
*RES
1 *69:Y *25:1 3.27447
2 *25:1 *70:A 3.69314
*END

*D_NET *26 0.0339372
*CONN
*I *70:Y O *D sky130_fd_sc_hd__nand2_1
*I *71:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *70:Y 0.00700527
2 *26:1 0.0169686
3 *71:B1 0.0099633
*RES
1 *70:Y *26:1 147.616
2 *26:1 *71:B1 209.948
*END

*D_NET *27 0.0114033
*CONN
*I *71:Y O *D sky130_fd_sc_hd__a21oi_1
*I *72:A I *D sky130_fd_sc_hd__nand2_1
*I *80:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *71:Y 0.00279978
2 *27:1 0.00302569
3 *72:A 0.00179061
4 *27:2 0.00267596
5 *80:B 0.00111125
*RES
1 *71:Y *27:1 26.0257
2 *27:1 *72:A 37.732
3 *71:Y *27:2 32.9717
4 *27:2 *80:B 23.4165
*END

*D_NET *28 0.00839732
*CONN
*I *72:Y O *D sky130_fd_sc_hd__nand2_1
*I *73:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *72:Y 0.00212792
2 *28:1 0.00419866
3 *73:A 0.00207074
*RES
1 *72:Y *28:1 44.8398
2 *28:1 *73:A 43.6348
*END

*D_NET *29 0.0116999
*CONN
*I *74:Y O *D sky130_fd_sc_hd__inv_1
*I *75:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *77:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *74:Y 0.00336547
2 *29:1 0.00270177
3 *75:A2 0.00123923
4 *29:2 0.00314819
5 *77:A 0.00124526
*RES
1 *74:Y *29:1 30.8188
2 *29:1 *75:A2 26.1133
3 *74:Y *29:2 40.0988
4 *29:2 *77:A 26.2402
*END

*D_NET *30 0.0474776
*CONN
*I *76:Y O *D sky130_fd_sc_hd__inv_1
*I *79:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *76:Y 0.00552652
2 *30:1 0.0237388
3 *79:A 0.0182123
*RES
1 *76:Y *30:1 116.456
2 *30:1 *79:A 383.772
*END

*D_NET *31 0.00578112
*CONN
*I *77:Y O *D sky130_fd_sc_hd__nand2_1
*I *78:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *77:Y 0.00185544
2 *31:1 0.00289056
3 *78:A 0.00103512
*RES
1 *77:Y *31:1 39.0981
2 *31:1 *78:A 21.8121
*END

*D_NET *32 0.0784155
*CONN
*I *78:Y O *D sky130_fd_sc_hd__inv_1
*I *79:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *78:Y 0.0124462
2 *32:1 0.0392078
3 *79:B 0.0267615
*RES
1 *78:Y *32:1 262.268
2 *32:1 *79:B 563.922
*END

*D_NET *33 0.0222634
*CONN
*I *79:Y O *D sky130_fd_sc_hd__nand2_1
*I *80:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *79:Y 0.00844698
2 *33:1 0.0111317
3 *80:A 0.00268467
*RES
1 *79:Y *33:1 177.996
2 *33:1 *80:A 56.5718
*END

*D_NET *34 0.0107191
*CONN
*P a[0] I
*I *59:A I *D sky130_fd_sc_hd__inv_1
*I *75:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *77:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a[0] 0.00094764
2 *34:1 0.00266495
3 *59:A 0.00119055
4 *34:2 0.00238369
5 *75:A1 0.00109072
6 *34:3 0.00160387
7 *77:B 0.000837668
*RES
1 a[0] *34:1 19.9688
2 *34:1 *59:A 25.0873
3 *34:1 *34:2 11.1001
4 *34:2 *75:A1 22.9837
5 *34:2 *34:3 16.1455
6 *34:3 *77:B 17.6514
*END

*D_NET *35 0.00605974
*CONN
*P a[1] I
*I *61:B I *D sky130_fd_sc_hd__nand2_1
*I *62:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 a[1] 0.000901782
2 *35:1 0.00135185
3 *61:B 0.000858954
4 *35:2 0.00167802
5 *62:A 0.00126913
*RES
1 a[1] *35:1 10.3863
2 *35:1 *61:B 18.1
3 a[1] *35:2 8.61612
4 *35:2 *62:A 26.7433
*END

*D_NET *36 0.00634586
*CONN
*P a[2] I
*I *45:A I *D sky130_fd_sc_hd__inv_1
*I *48:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a[2] 0.00133759
2 *36:1 0.00115678
3 *45:A 0.00063822
4 *36:2 0.00201615
5 *48:B 0.00119712
*RES
1 a[2] *36:1 10.9271
2 *36:1 *45:A 13.4487
3 a[2] *36:2 17.2587
4 *36:2 *48:B 25.2259
*END

*D_NET *37 0.00263002
*CONN
*P a[3] I
*I *52:B I *D sky130_fd_sc_hd__nand2_1
*I *53:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 a[3] 0.000650313
2 *37:1 0.000719981
3 *52:B 0.00037204
4 *37:2 0.000595027
5 *53:A 0.000292655
*RES
1 a[3] *37:1 7.33186
2 *37:1 *52:B 7.83968
3 a[3] *37:2 6.37162
4 *37:2 *53:A 6.16686
*END

*D_NET *38 0.00384478
*CONN
*P b[0] I
*I *65:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *74:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 b[0] 0.00107305
2 *38:1 0.000809578
3 *65:A2 0.000224265
4 *38:2 0.00111281
5 *74:A 0.000625073
*RES
1 b[0] *38:1 12.3338
2 *38:1 *65:A2 4.72574
3 b[0] *38:2 10.2777
4 *38:2 *74:A 13.1716
*END

*D_NET *39 0.00379917
*CONN
*P b[1] I
*I *60:A I *D sky130_fd_sc_hd__inv_1
*I *63:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 b[1] 0.000659753
2 *39:1 0.00167515
3 *60:A 0.000600536
4 *39:2 0.000639296
5 *63:B 0.000224436
*RES
1 b[1] *39:1 13.9024
2 *39:1 *60:A 12.6546
3 *39:1 *39:2 8.74199
4 *39:2 *63:B 4.72934
*END

*D_NET *40 0.00166777
*CONN
*P b[2] I
*I *46:B I *D sky130_fd_sc_hd__nand2_1
*I *47:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 b[2] 0.000551458
2 *40:1 0.000373989
3 *46:B 0.000150671
4 *40:2 0.000459897
5 *47:A 0.000131757
*RES
1 b[2] *40:1 4.7058
2 *40:1 *46:B 3.17495
3 b[2] *40:2 6.9146
4 *40:2 *47:A 2.7764
*END

*D_NET *41 0.0119454
*CONN
*P b[3] I
*I *51:A I *D sky130_fd_sc_hd__inv_1
*I *54:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 b[3] 0.000936762
2 *41:1 0.00481679
3 *51:A 0.00171614
4 *41:2 0.00331978
5 *54:B 0.0011559
*RES
1 b[3] *41:1 19.7396
2 *41:1 *51:A 36.1628
3 *41:1 *41:2 45.5977
4 *41:2 *54:B 24.3572
*END

*D_NET *42 0.00161772
*CONN
*I *75:Y O *D sky130_fd_sc_hd__a21oi_1
*P equal O
*CAP
1 *75:Y 0.000454932
2 *42:1 0.000808858
3 equal 0.000353927
*RES
1 *75:Y *42:1 9.58638
2 *42:1 equal 7.45799
*END

*D_NET *43 0.00347792
*CONN
*I *80:Y O *D sky130_fd_sc_hd__nand2_1
*P greater O
*CAP
1 *80:Y 0.0010188
2 *43:1 0.00173896
3 greater 0.000720158
*RES
1 *80:Y *43:1 21.4682
2 *43:1 greater 15.1753
*END

*D_NET *44 0.0116422
*CONN
*I *73:Y O *D sky130_fd_sc_hd__inv_1
*P less O
*CAP
1 *73:Y 0.00322541
2 *44:1 0.0058211
3 less 0.00259569
*RES
1 *73:Y *44:1 67.9662
2 *44:1 less 54.6967
*END
