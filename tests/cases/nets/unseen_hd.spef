*SPEF "IEEE 1481-1998"
*DESIGN "unseen_hd"
*DATE "none"
*VENDOR "faceff"
*PROGRAM "faceff nets --set unseen --library hd --seed 2"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 1.405976
*CONN
*I d1:Y O *D sky130_fd_sc_hd__inv_1
*I s1_1:A I *D sky130_fd_sc_hd__inv_1
*I s1_2:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 d1:Y 0.1199048
2 n1:1 0.1961879
3 s1_2:A1 0.1751442
4 n1:2 0.5068004
5 s1_1:A 0.4079392
*RES
1 d1:Y n1:1 205.9294
2 n1:1 s1_2:A1 131.0118
3 s1_2:A1 n1:2 169.7882
4 n1:2 s1_1:A 700.6118
*END

*D_NET n2 2.066783
*CONN
*I d2:Y O *D sky130_fd_sc_hd__nand2_1
*I s2_1:A I *D sky130_fd_sc_hd__clkbuf_8
*I s2_2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 d2:Y 0.3370462
2 n2:1 0.4405424
3 n2:2 0.2989119
4 s2_2:B 0.108471
5 n2:3 0.5878742
6 s2_1:A 0.2939371
*RES
1 d2:Y n2:1 3.089286
2 d2:Y n2:2 4.366071
3 n2:2 s2_2:B 2.285714
4 n2:1 n2:3 6.738839
5 n2:3 s2_1:A 6.738839
*END

*D_NET n3 7.51887
*CONN
*I d3:Y O *D sky130_fd_sc_hd__a21oi_1
*I s3_1:B1 I *D sky130_fd_sc_hd__a21oi_1
*I s3_2:B I *D sky130_fd_sc_hd__nand2_1
*I s3_3:B I *D sky130_fd_sc_hd__nand2_1
*I s3_4:A I *D sky130_fd_sc_hd__inv_1
*I s3_5:A I *D sky130_fd_sc_hd__inv_1
*I s3_6:B I *D sky130_fd_sc_hd__nand2_1
*I s3_7:A I *D sky130_fd_sc_hd__clkbuf_8
*I s3_8:A I *D sky130_fd_sc_hd__clkbuf_8
*CAP
1 d3:Y 0.2401597
2 n3:1 0.325936
3 n3:2 0.7750142
4 n3:3 0.6672579
5 s3_6:B 0.2391519
6 n3:4 0.09338103
7 n3:5 0.4432311
8 n3:6 0.4943057
9 s3_5:A 0.1810628
10 n3:7 0.5528333
11 n3:8 0.6637506
12 s3_8:A 0.02279725
13 n3:9 0.7308272
14 s3_1:B1 0.6221018
15 s3_2:B 0.02192043
16 n3:10 0.378785
17 s3_3:B 0.1220968
18 s3_7:A 0.2505505
19 n3:11 0.4624714
20 s3_4:A 0.2312357
*RES
1 d3:Y n3:1 1.995536
2 d3:Y n3:2 3.334821
3 n3:2 n3:3 715.6706
4 n3:2 s3_6:B 365.5529
5 s3_6:B n3:4 45.17647
6 n3:4 n3:5 115.2
7 n3:5 n3:6 335.0588
8 n3:5 s3_5:A 310.9647
9 n3:6 n3:7 474.7294
10 n3:7 n3:8 474.7294
11 n3:6 s3_8:A 39.15294
12 n3:8 n3:9 627.5765
13 n3:9 s3_1:B1 627.5765
14 n3:8 s3_2:B 37.64706
15 s3_1:B1 n3:10 440.8471
16 n3:10 s3_3:B 209.6941
17 n3:3 s3_7:A 430.3059
18 n3:1 n3:11 5.301339
19 n3:11 s3_4:A 5.301339
*END

*D_NET n4 3.150795
*CONN
*I d4:X O *D sky130_fd_sc_hd__clkbuf_8
*I s4_1:A1 I *D sky130_fd_sc_hd__a21oi_1
*I s4_2:A I *D sky130_fd_sc_hd__clkbuf_8
*I s4_3:A I *D sky130_fd_sc_hd__inv_1
*I s4_4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I s4_5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 d4:X 0.06673509
2 n4:1 0.4867127
3 s4_5:A 0.881005
4 n4:2 0.3583117
5 s4_1:A1 0.2136131
6 n4:3 0.08788276
7 s4_3:A 0.05822272
8 n4:4 0.428825
9 n4:5 0.3583636
10 s4_4:B1 0.140786
11 s4_2:A 0.07033667
*RES
1 d4:X n4:1 1.40625
2 n4:1 s4_5:A 6.991071
3 n4:1 n4:2 2.424107
4 n4:2 s4_1:A1 4.897321
5 n4:2 n4:3 0.625
6 n4:3 s4_3:A 1.334821
7 s4_5:A n4:4 8.21875
8 s4_5:A n4:5 4.584821
9 n4:5 s4_4:B1 3.227679
10 n4:4 s4_2:A 1.482143
*END

*D_NET n5 5.9326
*CONN
*I d5:Y O *D sky130_fd_sc_hd__inv_1
*I s5_1:A I *D sky130_fd_sc_hd__clkbuf_8
*CAP
1 d5:Y 0.3222352
2 n5:1 0.6444703
3 n5:2 0.6444703
4 n5:3 0.6444703
5 n5:4 0.6577071
6 n5:5 0.6709438
7 n5:6 0.6709438
8 n5:7 0.6709438
9 n5:8 0.6709438
10 s5_1:A 0.3354719
*RES
1 d5:Y n5:1 6.790179
2 n5:1 n5:2 6.790179
3 n5:2 n5:3 6.790179
4 n5:3 n5:4 6.790179
5 n5:4 n5:5 7.691071
6 n5:5 n5:6 7.691071
7 n5:6 n5:7 7.691071
8 n5:7 n5:8 7.691071
9 n5:8 s5_1:A 7.691071
*END

*D_NET n6 1.969387
*CONN
*I d6:Y O *D sky130_fd_sc_hd__nand2_1
*I s6_1:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 d6:Y 0.3287928
2 n6:1 0.6575857
3 n6:2 0.6559007
4 s6_1:A1 0.3271079
*RES
1 d6:Y n6:1 7.537946
2 n6:1 n6:2 7.537946
3 n6:2 s6_1:A1 6.892857
*END

*D_NET n7 23.47091
*CONN
*I d7:Y O *D sky130_fd_sc_hd__a21oi_1
*I s7_1:B1 I *D sky130_fd_sc_hd__a21oi_1
*I s7_2:A I *D sky130_fd_sc_hd__clkbuf_8
*I s7_3:A I *D sky130_fd_sc_hd__nand2_1
*I s7_4:B I *D sky130_fd_sc_hd__nand2_1
*I s7_5:A I *D sky130_fd_sc_hd__clkbuf_8
*I s7_6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I s7_7:B I *D sky130_fd_sc_hd__nand2_1
*I s7_8:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 d7:Y 0.2268765
2 n7:1 0.9723355
3 n7:2 0.8095215
4 n7:3 0.8095215
5 n7:4 0.8095215
6 n7:5 0.8095215
7 n7:6 0.8095215
8 s7_5:A 0.5644351
9 n7:7 0.6813966
10 n7:8 0.6813966
11 n7:9 0.6813966
12 n7:10 0.9571373
13 n7:11 0.656188
14 n7:12 0.6913704
15 s7_8:B1 0.3456852
16 n7:13 0.7708685
17 n7:14 0.7708685
18 s7_7:B 0.5169977
19 n7:15 0.3801412
20 s7_6:B1 0.2888306
21 n7:16 0.2439351
22 n7:17 0.4073643
23 s7_1:B1 0.2036821
24 n7:18 0.459765
25 n7:19 0.9087047
26 n7:20 0.7382666
27 n7:21 0.7382666
28 n7:22 0.7382666
29 n7:23 0.7382666
30 n7:24 0.7382666
31 s7_3:A 0.3691333
32 n7:25 0.4789614
33 s7_4:B 0.4595618
34 n7:26 0.569438
35 n7:27 0.6987137
36 n7:28 0.6987137
37 n7:29 0.6987137
38 s7_2:A 0.3493569
*RES
1 d7:Y n7:1 389.6471
2 n7:1 n7:2 695.1529
3 n7:2 n7:3 695.1529
4 n7:3 n7:4 695.1529
5 n7:4 n7:5 695.1529
6 n7:5 n7:6 695.1529
7 n7:6 s7_5:A 695.1529
8 n7:1 n7:7 585.1294
9 n7:7 n7:8 585.1294
10 n7:8 n7:9 585.1294
11 n7:9 n7:10 585.1294
12 n7:10 n7:11 5.705357
13 n7:10 n7:12 593.6941
14 n7:12 s7_8:B1 593.6941
15 n7:11 n7:13 661.9608
16 n7:13 n7:14 661.9608
17 n7:14 s7_7:B 661.9608
18 s7_7:B n7:15 2.772321
19 n7:15 s7_6:B1 426.9176
20 s7_6:B1 n7:16 0.8482143
21 n7:16 n7:17 4.669643
22 n7:17 s7_1:B1 4.669643
23 s7_5:A n7:18 3.660714
24 n7:18 n7:19 515.3882
25 n7:19 n7:20 8.462798
26 n7:20 n7:21 8.462798
27 n7:21 n7:22 8.462798
28 n7:22 n7:23 8.462798
29 n7:23 n7:24 8.462798
30 n7:24 s7_3:A 8.462798
31 n7:19 n7:25 411.2941
32 n7:25 s7_4:B 411.2941
33 s7_4:B n7:26 377.9765
34 n7:26 n7:27 600
35 n7:27 n7:28 600
36 n7:28 n7:29 600
37 n7:29 s7_2:A 600
*END

*D_NET n8 33.90368
*CONN
*I d8:X O *D sky130_fd_sc_hd__clkbuf_8
*I s8_1:A I *D sky130_fd_sc_hd__nand2_1
*I s8_2:A I *D sky130_fd_sc_hd__inv_1
*I s8_3:A I *D sky130_fd_sc_hd__nand2_1
*I s8_4:A I *D sky130_fd_sc_hd__inv_1
*I s8_5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I s8_6:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 d8:X 0.6937272
2 n8:1 0.8234899
3 n8:2 0.8234899
4 n8:3 0.8234899
5 n8:4 0.8234899
6 n8:5 0.8234899
7 n8:6 0.6392809
8 n8:7 0.5639645
9 n8:8 0.9965111
10 n8:9 0.7095106
11 n8:10 0.7225093
12 n8:11 0.7195471
13 n8:12 0.7195471
14 n8:13 0.7195471
15 n8:14 0.7195471
16 s8_6:A 0.3597735
17 n8:15 0.735508
18 n8:16 0.735508
19 n8:17 0.735508
20 n8:18 0.735508
21 n8:19 0.735508
22 n8:20 0.735508
23 n8:21 0.735508
24 n8:22 0.735508
25 n8:23 0.735508
26 n8:24 0.735508
27 n8:25 0.735508
28 s8_4:A 0.3696607
29 n8:26 0.6751477
30 n8:27 0.5700244
31 n8:28 0.5700244
32 s8_5:A2 0.2850122
33 n8:29 0.7764575
34 n8:30 0.7764575
35 n8:31 0.7764575
36 n8:32 0.7764575
37 n8:33 0.7764575
38 n8:34 0.5974606
39 n8:35 0.4184636
40 s8_2:A 0.2092318
41 n8:36 0.4550719
42 s8_3:A 0.5902352
43 n8:37 0.7253986
44 n8:38 0.7253986
45 n8:39 0.7253986
46 n8:40 0.7253986
47 n8:41 0.7253986
48 n8:42 0.7253986
49 n8:43 0.7253986
50 n8:44 0.3972321
51 s8_1:A 0.03453276
*RES
1 d8:X n8:1 8.676339
2 n8:1 n8:2 8.676339
3 n8:2 n8:3 8.676339
4 n8:3 n8:4 8.676339
5 n8:4 n8:5 8.676339
6 n8:5 n8:6 8.676339
7 d8:X n8:7 5.941964
8 n8:7 n8:8 5.941964
9 n8:8 n8:9 7.475446
10 n8:9 n8:10 7.475446
11 n8:8 n8:11 8.248214
12 n8:11 n8:12 8.248214
13 n8:12 n8:13 8.248214
14 n8:13 n8:14 8.248214
15 n8:14 s8_6:A 8.248214
16 n8:10 n8:15 8.431176
17 n8:15 n8:16 8.431176
18 n8:16 n8:17 8.431176
19 n8:17 n8:18 8.431176
20 n8:18 n8:19 8.431176
21 n8:19 n8:20 8.431176
22 n8:20 n8:21 8.431176
23 n8:21 n8:22 8.431176
24 n8:22 n8:23 8.431176
25 n8:23 n8:24 8.431176
26 n8:24 n8:25 8.431176
27 n8:25 s8_4:A 8.431176
28 s8_4:A n8:26 0.04017857
29 n8:26 n8:27 6.534226
30 n8:27 n8:28 6.534226
31 n8:28 s8_5:A2 6.534226
32 n8:26 n8:29 8.180804
33 n8:29 n8:30 8.180804
34 n8:30 n8:31 8.180804
35 n8:31 n8:32 8.180804
36 n8:32 n8:33 8.180804
37 n8:33 n8:34 8.180804
38 n8:34 n8:35 4.796875
39 n8:35 s8_2:A 4.796875
40 n8:6 n8:36 5.216518
41 n8:36 s8_3:A 5.216518
42 s8_3:A n8:37 8.31529
43 n8:37 n8:38 8.31529
44 n8:38 n8:39 8.31529
45 n8:39 n8:40 8.31529
46 n8:40 n8:41 8.31529
47 n8:41 n8:42 8.31529
48 n8:42 n8:43 8.31529
49 n8:43 n8:44 8.31529
50 n8:44 s8_1:A 0.7276786
*END

*D_NET n9 12.93963
*CONN
*I d9:Y O *D sky130_fd_sc_hd__inv_1
*I s9_1:B I *D sky130_fd_sc_hd__nand2_1
*I s9_2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 d9:Y 0.2409055
2 n9:1 0.6663628
3 n9:2 0.8509146
4 n9:3 0.8509146
5 n9:4 0.8509146
6 n9:5 0.8509146
7 n9:6 0.8509146
8 n9:7 0.8509146
9 n9:8 0.8509146
10 n9:9 0.8509146
11 n9:10 0.8509146
12 n9:11 0.8509146
13 n9:12 0.8509146
14 s9_1:B 0.7160126
15 n9:13 0.5811106
16 n9:14 0.561711
17 n9:15 0.5423115
18 s9_2:A 0.2711557
*RES
1 d9:Y n9:1 413.7412
2 n9:1 n9:2 730.698
3 n9:2 n9:3 730.698
4 n9:3 n9:4 730.698
5 n9:4 n9:5 730.698
6 n9:5 n9:6 730.698
7 n9:6 n9:7 730.698
8 n9:7 n9:8 730.698
9 n9:8 n9:9 730.698
10 n9:9 n9:10 730.698
11 n9:10 n9:11 730.698
12 n9:11 n9:12 730.698
13 n9:12 s9_1:B 730.698
14 s9_1:B n9:13 499.0118
15 n9:13 n9:14 499.0118
16 n9:14 n9:15 465.6941
17 n9:15 s9_2:A 465.6941
*END

*D_NET n10 22.57992
*CONN
*I d10:Y O *D sky130_fd_sc_hd__nand2_1
*I s10_1:A I *D sky130_fd_sc_hd__inv_1
*I s10_2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 d10:Y 0.3603383
2 n10:1 0.7206765
3 n10:2 0.7206765
4 n10:3 0.7206765
5 n10:4 0.7389275
6 n10:5 0.7571785
7 n10:6 0.7571785
8 n10:7 0.7571785
9 n10:8 0.7571785
10 s10_2:A 0.7917536
11 n10:9 0.8263288
12 n10:10 0.8263288
13 n10:11 0.8263288
14 n10:12 0.8263288
15 n10:13 0.7812795
16 n10:14 0.7362301
17 n10:15 0.7362301
18 n10:16 0.7362301
19 n10:17 0.7362301
20 n10:18 0.7362301
21 n10:19 0.7362301
22 n10:20 0.7362301
23 n10:21 0.7362301
24 n10:22 0.7362301
25 n10:23 0.7362301
26 n10:24 0.7362301
27 n10:25 0.7362301
28 n10:26 0.7362301
29 n10:27 0.7362301
30 n10:28 0.7362301
31 s10_1:A 0.3681151
*RES
1 d10:Y n10:1 8.261161
2 n10:1 n10:2 8.261161
3 n10:2 n10:3 8.261161
4 n10:3 n10:4 8.261161
5 n10:4 n10:5 7.977679
6 n10:5 n10:6 7.977679
7 n10:6 n10:7 7.977679
8 n10:7 n10:8 7.977679
9 n10:8 s10_2:A 7.977679
10 s10_2:A n10:9 8.70625
11 n10:9 n10:10 8.70625
12 n10:10 n10:11 8.70625
13 n10:11 n10:12 8.70625
14 n10:12 n10:13 8.70625
15 n10:13 n10:14 8.439453
16 n10:14 n10:15 8.439453
17 n10:15 n10:16 8.439453
18 n10:16 n10:17 8.439453
19 n10:17 n10:18 8.439453
20 n10:18 n10:19 8.439453
21 n10:19 n10:20 8.439453
22 n10:20 n10:21 8.439453
23 n10:21 n10:22 8.439453
24 n10:22 n10:23 8.439453
25 n10:23 n10:24 8.439453
26 n10:24 n10:25 8.439453
27 n10:25 n10:26 8.439453
28 n10:26 n10:27 8.439453
29 n10:27 n10:28 8.439453
30 n10:28 s10_1:A 8.439453
*END

*D_NET n11 31.6269
*CONN
*I d11:Y O *D sky130_fd_sc_hd__a21oi_1
*I s11_1:A2 I *D sky130_fd_sc_hd__a21oi_1
*I s11_2:B I *D sky130_fd_sc_hd__nand2_1
*I s11_3:A I *D sky130_fd_sc_hd__clkbuf_8
*I s11_4:A I *D sky130_fd_sc_hd__clkbuf_8
*I s11_5:A I *D sky130_fd_sc_hd__clkbuf_8
*I s11_6:A I *D sky130_fd_sc_hd__nand2_1
*I s11_7:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 d11:Y 0.3752778
2 n11:1 1.165314
3 n11:2 0.8347787
4 n11:3 0.8347787
5 n11:4 0.8347787
6 n11:5 0.8347787
7 n11:6 0.8347787
8 n11:7 0.8347787
9 n11:8 0.8347787
10 n11:9 0.8347787
11 s11_3:A 1.099553
12 n11:10 0.7452946
13 n11:11 0.7452946
14 n11:12 0.478523
15 n11:13 0.8167991
16 n11:14 0.7940457
17 n11:15 0.7940457
18 n11:16 0.7940457
19 n11:17 0.7940457
20 s11_7:A 0.6321195
21 n11:18 0.6278011
22 s11_1:A2 0.3139006
23 n11:19 0.4701932
24 n11:20 0.6373
25 n11:21 0.8044067
26 n11:22 0.8044067
27 n11:23 0.8044067
28 n11:24 0.8044067
29 n11:25 0.8044067
30 n11:26 0.9649739
31 n11:27 0.8756481
32 n11:28 0.8756481
33 s11_6:A 0.4378241
34 s11_5:A 0.1249465
35 n11:29 0.6749301
36 n11:30 0.6749301
37 n11:31 0.6749301
38 n11:32 0.718296
39 n11:33 0.6893975
40 n11:34 0.6860514
41 s11_4:A 0.3413526
42 n11:35 0.7616619
43 n11:36 0.7616619
44 s11_2:B 0.3808309
*RES
1 d11:Y n11:1 644.5176
2 n11:1 n11:2 716.8418
3 n11:2 n11:3 716.8418
4 n11:3 n11:4 716.8418
5 n11:4 n11:5 716.8418
6 n11:5 n11:6 716.8418
7 n11:6 n11:7 716.8418
8 n11:7 n11:8 716.8418
9 n11:8 n11:9 716.8418
10 n11:9 s11_3:A 716.8418
11 n11:1 n11:10 640
12 n11:10 n11:11 640
13 n11:11 n11:12 640
14 n11:12 n11:13 181.8353
15 n11:13 n11:14 681.8635
16 n11:14 n11:15 681.8635
17 n11:15 n11:16 681.8635
18 n11:16 n11:17 681.8635
19 n11:17 s11_7:A 681.8635
20 n11:13 n11:18 539.1059
21 n11:18 s11_1:A2 539.1059
22 s11_7:A n11:19 403.7647
23 n11:19 n11:20 403.7647
24 n11:20 n11:21 690.7608
25 n11:21 n11:22 690.7608
26 n11:22 n11:23 690.7608
27 n11:23 n11:24 690.7608
28 n11:24 n11:25 690.7608
29 n11:25 n11:26 690.7608
30 n11:26 n11:27 751.9373
31 n11:27 n11:28 751.9373
32 n11:28 s11_6:A 751.9373
33 n11:26 s11_5:A 214.5882
34 s11_3:A n11:29 579.5765
35 n11:29 n11:30 579.5765
36 n11:30 n11:31 579.5765
37 n11:31 n11:32 579.5765
38 s11_3:A n11:33 592
39 n11:33 n11:34 592
40 n11:34 s11_4:A 7.825893
41 n11:32 n11:35 654.0549
42 n11:35 n11:36 654.0549
43 n11:36 s11_2:B 654.0549
*END

*D_NET n12 77.90167
*CONN
*I d12:X O *D sky130_fd_sc_hd__clkbuf_8
*I s12_1:B1 I *D sky130_fd_sc_hd__a21oi_1
*I s12_2:A I *D sky130_fd_sc_hd__clkbuf_8
*I s12_3:A I *D sky130_fd_sc_hd__inv_1
*I s12_4:A I *D sky130_fd_sc_hd__inv_1
*I s12_5:A I *D sky130_fd_sc_hd__clkbuf_8
*I s12_6:A I *D sky130_fd_sc_hd__clkbuf_8
*I s12_7:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 d12:X 0.7442013
2 n12:1 0.7160781
3 n12:2 0.7160781
4 n12:3 0.7160781
5 n12:4 0.7160781
6 n12:5 0.7362966
7 n12:6 0.7723244
8 n12:7 0.7723244
9 n12:8 0.7723244
10 n12:9 0.7723244
11 n12:10 0.7723244
12 n12:11 0.7723244
13 n12:12 0.7723244
14 n12:13 0.7723244
15 n12:14 0.7723244
16 n12:15 0.7723244
17 n12:16 0.7723244
18 n12:17 0.7723244
19 n12:18 0.7723244
20 n12:19 0.7723244
21 n12:20 0.7723244
22 n12:21 0.7723244
23 n12:22 0.7886913
24 n12:23 0.8050583
25 n12:24 0.8050583
26 n12:25 1.016724
27 n12:26 0.7347616
28 n12:27 0.7347616
29 n12:28 0.7347616
30 n12:29 0.7347616
31 n12:30 0.7347616
32 n12:31 0.7347616
33 n12:32 0.7347616
34 n12:33 0.7347616
35 n12:34 0.7347616
36 n12:35 0.7347616
37 n12:36 0.7347616
38 s12_6:A 0.6676464
39 n12:37 0.4936278
40 s12_7:B 0.2468139
41 n12:38 0.6005313
42 n12:39 0.6005313
43 n12:40 0.6005313
44 n12:41 0.6798839
45 n12:42 0.7592365
46 n12:43 0.7592365
47 n12:44 0.7592365
48 n12:45 0.7592365
49 n12:46 0.7592365
50 n12:47 0.7592365
51 s12_4:A 0.802436
52 n12:48 0.8456354
53 n12:49 0.8456354
54 n12:50 0.8456354
55 n12:51 0.8456354
56 n12:52 0.8456354
57 n12:53 0.8456354
58 n12:54 0.8456354
59 n12:55 0.6488932
60 n12:56 0.9262373
61 n12:57 0.7094399
62 n12:58 0.7094399
63 n12:59 0.7094399
64 n12:60 0.7094399
65 n12:61 0.7094399
66 s12_1:B1 0.35472
67 n12:62 0.6908836
68 s12_3:A 0.3454418
69 n12:63 0.7565151
70 n12:64 0.7565151
71 n12:65 0.7565151
72 n12:66 0.7565151
73 n12:67 0.7565151
74 n12:68 0.7565151
75 n12:69 0.7565151
76 n12:70 0.7565151
77 n12:71 0.7565151
78 n12:72 0.7565151
79 n12:73 0.7565151
80 n12:74 0.7565151
81 n12:75 0.7565151
82 n12:76 0.7565151
83 n12:77 0.7565151
84 n12:78 0.7565151
85 n12:79 0.7565151
86 n12:80 0.7565151
87 n12:81 0.7565151
88 n12:82 0.7565151
89 n12:83 1.10328
90 n12:84 0.8390967
91 n12:85 0.8390967
92 n12:86 0.8390967
93 n12:87 0.8390967
94 n12:88 0.8390967
95 n12:89 0.8390967
96 n12:90 0.8390967
97 n12:91 0.8390967
98 n12:92 0.8390967
99 n12:93 0.8390967
100 n12:94 0.8390967
101 s12_2:A 0.4195484
102 n12:95 0.6109491
103 n12:96 0.6109491
104 n12:97 0.6109491
105 s12_5:A 0.3054745
*RES
1 d12:X n12:1 7.544643
2 n12:1 n12:2 7.544643
3 n12:2 n12:3 7.544643
4 n12:3 n12:4 7.544643
5 n12:4 n12:5 7.544643
6 d12:X n12:6 8.853204
7 n12:6 n12:7 8.853204
8 n12:7 n12:8 8.853204
9 n12:8 n12:9 8.853204
10 n12:9 n12:10 8.853204
11 n12:10 n12:11 8.853204
12 n12:11 n12:12 8.853204
13 n12:12 n12:13 8.853204
14 n12:13 n12:14 8.853204
15 n12:14 n12:15 8.853204
16 n12:15 n12:16 8.853204
17 n12:16 n12:17 8.853204
18 n12:17 n12:18 8.853204
19 n12:18 n12:19 8.853204
20 n12:19 n12:20 8.853204
21 n12:20 n12:21 8.853204
22 n12:21 n12:22 8.853204
23 n12:22 n12:23 8.482143
24 n12:23 n12:24 8.482143
25 n12:24 n12:25 8.482143
26 n12:25 n12:26 8.422619
27 n12:26 n12:27 8.422619
28 n12:27 n12:28 8.422619
29 n12:28 n12:29 8.422619
30 n12:29 n12:30 8.422619
31 n12:30 n12:31 8.422619
32 n12:31 n12:32 8.422619
33 n12:32 n12:33 8.422619
34 n12:33 n12:34 8.422619
35 n12:34 n12:35 8.422619
36 n12:35 n12:36 8.422619
37 n12:36 s12_6:A 8.422619
38 n12:25 n12:37 5.200893
39 n12:37 s12_7:B 5.200893
40 s12_6:A n12:38 6.883929
41 n12:38 n12:39 6.883929
42 n12:39 n12:40 6.883929
43 n12:40 n12:41 6.883929
44 n12:41 n12:42 7.999362
45 n12:42 n12:43 7.999362
46 n12:43 n12:44 7.999362
47 n12:44 n12:45 7.999362
48 n12:45 n12:46 7.999362
49 n12:46 n12:47 7.999362
50 n12:47 s12_4:A 7.999362
51 s12_4:A n12:48 726.1647
52 n12:48 n12:49 726.1647
53 n12:49 n12:50 726.1647
54 n12:50 n12:51 726.1647
55 n12:51 n12:52 726.1647
56 n12:52 n12:53 726.1647
57 n12:53 n12:54 726.1647
58 n12:54 n12:55 726.1647
59 n12:55 n12:56 5.183036
60 n12:56 n12:57 7.474702
61 n12:57 n12:58 7.474702
62 n12:58 n12:59 7.474702
63 n12:59 n12:60 7.474702
64 n12:60 n12:61 7.474702
65 n12:61 s12_1:B1 7.474702
66 n12:56 n12:62 7.919643
67 n12:62 s12_3:A 7.919643
68 n12:5 n12:63 8.671981
69 n12:63 n12:64 8.671981
70 n12:64 n12:65 8.671981
71 n12:65 n12:66 8.671981
72 n12:66 n12:67 8.671981
73 n12:67 n12:68 8.671981
74 n12:68 n12:69 8.671981
75 n12:69 n12:70 8.671981
76 n12:70 n12:71 8.671981
77 n12:71 n12:72 8.671981
78 n12:72 n12:73 8.671981
79 n12:73 n12:74 8.671981
80 n12:74 n12:75 8.671981
81 n12:75 n12:76 8.671981
82 n12:76 n12:77 8.671981
83 n12:77 n12:78 8.671981
84 n12:78 n12:79 8.671981
85 n12:79 n12:80 8.671981
86 n12:80 n12:81 8.671981
87 n12:81 n12:82 8.671981
88 n12:82 n12:83 8.671981
89 n12:83 n12:84 8.840774
90 n12:84 n12:85 8.840774
91 n12:85 n12:86 8.840774
92 n12:86 n12:87 8.840774
93 n12:87 n12:88 8.840774
94 n12:88 n12:89 8.840774
95 n12:89 n12:90 8.840774
96 n12:90 n12:91 8.840774
97 n12:91 n12:92 8.840774
98 n12:92 n12:93 8.840774
99 n12:93 n12:94 8.840774
100 n12:94 s12_2:A 8.840774
101 n12:83 n12:95 7.003348
102 n12:95 n12:96 7.003348
103 n12:96 n12:97 7.003348
104 n12:97 s12_5:A 7.003348
*END
