*SPEF "IEEE 1481-1998"
*DESIGN "development_hdll"
*DATE "none"
*VENDOR "faceff"
*PROGRAM "faceff nets --set development --library hdll --seed 1"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 0.8799988
*CONN
*I d1:Y O *D sky130_fd_sc_hdll__inv_1
*I s1_1:A I *D sky130_fd_sc_hdll__clkbuf_8
*CAP
1 d1:Y 0.01101659
2 n1:1 0.4399994
3 s1_1:A 0.4289828
*RES
1 d1:Y n1:1 0.2321429
2 n1:1 s1_1:A 736.7529
*END

*D_NET n2 1.728005
*CONN
*I d2:Y O *D sky130_fd_sc_hdll__nand2_1
*I s2_1:A I *D sky130_fd_sc_hdll__nand2_1
*CAP
1 d2:Y 0.0627098
2 n2:1 0.3298073
3 n2:2 0.534195
4 n2:3 0.534195
5 s2_1:A 0.2670975
*RES
1 d2:Y n2:1 1.321429
2 n2:1 n2:2 6.123512
3 n2:2 n2:3 6.123512
4 n2:3 s2_1:A 6.123512
*END

*D_NET n3 6.345681
*CONN
*I d3:Y O *D sky130_fd_sc_hdll__a21oi_1
*I s3_1:A I *D sky130_fd_sc_hdll__nand2_1
*I s3_2:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s3_3:A I *D sky130_fd_sc_hdll__inv_1
*I s3_4:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s3_5:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s3_6:A2 I *D sky130_fd_sc_hdll__a21oi_1
*CAP
1 d3:Y 0.6745775
2 n3:1 0.5407091
3 n3:2 0.693124
4 s3_2:A 0.26721
5 n3:3 0.584091
6 s3_3:A 0.6673233
7 n3:4 0.7618446
8 n3:5 0.6850135
9 s3_6:A2 0.4258489
10 n3:6 0.2200811
11 n3:7 0.4132358
12 s3_1:A 0.04321892
13 s3_5:A 0.1939958
14 n3:8 0.1293751
15 s3_4:A 0.0460329
*RES
1 d3:Y n3:1 5.700893
2 d3:Y n3:2 731.4824
3 n3:2 s3_2:A 458.9176
4 n3:1 n3:3 6.154018
5 n3:3 s3_3:A 6.154018
6 s3_3:A n3:4 644.5176
7 n3:4 n3:5 588.2353
8 n3:5 s3_6:A2 588.2353
9 n3:4 n3:6 75.67059
10 n3:6 n3:7 302.3059
11 n3:7 s3_1:A 0.9107143
12 n3:7 s3_5:A 333.1765
13 s3_6:A2 n3:8 1.910714
14 n3:8 s3_4:A 79.05882
*END

*D_NET n4 4.094734
*CONN
*I d4:X O *D sky130_fd_sc_hdll__clkbuf_8
*I s4_1:A1 I *D sky130_fd_sc_hdll__a21oi_1
*I s4_2:B1 I *D sky130_fd_sc_hdll__a21oi_1
*I s4_3:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s4_4:A1 I *D sky130_fd_sc_hdll__a21oi_1
*I s4_5:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s4_6:A I *D sky130_fd_sc_hdll__clkbuf_8
*CAP
1 d4:X 0.02609312
2 n4:1 0.09748908
3 s4_2:B1 0.6481708
4 n4:2 0.4777152
5 n4:3 0.4246845
6 s4_1:A1 0.2283823
7 n4:4 0.2537068
8 s4_4:A1 0.277223
9 n4:5 0.2800465
10 n4:6 0.3931494
11 s4_5:A 0.3427563
12 n4:7 0.31715
13 s4_6:A 0.1709684
14 s4_3:A 0.1571982
*RES
1 d4:X n4:1 0.5982143
2 n4:1 s4_2:B1 1.504464
3 s4_2:B1 n4:2 7.348214
4 s4_2:B1 n4:3 5.875
5 n4:3 s4_1:A1 3.549107
6 s4_1:A1 n4:4 1.263393
7 n4:4 s4_4:A1 4.441964
8 s4_4:A1 n4:5 1.758929
9 n4:5 n4:6 4.506696
10 n4:6 s4_5:A 4.506696
11 s4_5:A n4:7 3.080357
12 n4:7 s4_6:A 3.919643
13 n4:2 s4_3:A 3.3125
*END

*D_NET n5 4.588227
*CONN
*I d5:Y O *D sky130_fd_sc_hdll__inv_1
*I s5_1:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s5_2:A I *D sky130_fd_sc_hdll__nand2_1
*CAP
1 d5:Y 0.3011419
2 n5:1 0.6022838
3 n5:2 0.6022838
4 n5:3 0.6022838
5 n5:4 0.5928696
6 s5_2:A 0.4650328
7 n5:5 0.4855616
8 n5:6 0.6245131
9 s5_1:A 0.3122565
*RES
1 d5:Y n5:1 6.904018
2 n5:1 n5:2 6.904018
3 n5:2 n5:3 6.904018
4 n5:3 n5:4 6.904018
5 n5:4 s5_2:A 6.147321
6 s5_2:A n5:5 3.973214
7 n5:5 n5:6 536.2824
8 n5:6 s5_1:A 536.2824
*END

*D_NET n6 17.30192
*CONN
*I d6:Y O *D sky130_fd_sc_hdll__nand2_1
*I s6_1:A I *D sky130_fd_sc_hdll__inv_1
*I s6_2:A I *D sky130_fd_sc_hdll__inv_1
*CAP
1 d6:Y 0.1986193
2 n6:1 0.989879
3 n6:2 0.7547923
4 n6:3 0.7547923
5 n6:4 0.7547923
6 n6:5 0.7547923
7 n6:6 0.7547923
8 n6:7 0.7547923
9 n6:8 0.7547923
10 n6:9 0.7547923
11 n6:10 0.7547923
12 n6:11 0.7547923
13 n6:12 0.7547923
14 n6:13 0.7547923
15 n6:14 0.7547923
16 n6:15 0.7547923
17 n6:16 0.7547923
18 n6:17 0.7547923
19 n6:18 0.7547923
20 n6:19 0.7547923
21 n6:20 0.7547923
22 n6:21 0.4540885
23 n6:22 0.827727
24 s6_1:A 0.4138635
25 s6_2:A 0.07669239
*RES
1 d6:Y n6:1 4.553571
2 n6:1 n6:2 8.652232
3 n6:2 n6:3 8.652232
4 n6:3 n6:4 8.652232
5 n6:4 n6:5 8.652232
6 n6:5 n6:6 8.652232
7 n6:6 n6:7 8.652232
8 n6:7 n6:8 8.652232
9 n6:8 n6:9 8.652232
10 n6:9 n6:10 8.652232
11 n6:10 n6:11 8.652232
12 n6:11 n6:12 8.652232
13 n6:12 n6:13 8.652232
14 n6:13 n6:14 8.652232
15 n6:14 n6:15 8.652232
16 n6:15 n6:16 8.652232
17 n6:16 n6:17 8.652232
18 n6:17 n6:18 8.652232
19 n6:18 n6:19 8.652232
20 n6:19 n6:20 8.652232
21 n6:20 n6:21 8.652232
22 n6:1 n6:22 8.720982
23 n6:22 s6_1:A 8.720982
24 n6:21 s6_2:A 1.616071
*END

*D_NET n7 12.9718
*CONN
*I d7:Y O *D sky130_fd_sc_hdll__a21oi_1
*I s7_1:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s7_2:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s7_3:A2 I *D sky130_fd_sc_hdll__a21oi_1
*I s7_4:A I *D sky130_fd_sc_hdll__nand2_1
*I s7_5:A I *D sky130_fd_sc_hdll__clkbuf_8
*CAP
1 d7:Y 0.4288184
2 n7:1 0.8576368
3 n7:2 0.8576368
4 n7:3 0.8576368
5 n7:4 1.018458
6 n7:5 0.7152242
7 s7_4:A 0.3576121
8 n7:6 0.4640555
9 n7:7 0.7103316
10 n7:8 0.4410391
11 s7_1:A 0.5477916
12 n7:9 0.2916664
13 s7_5:A 0.03388212
14 n7:10 0.6545441
15 n7:11 0.6545441
16 n7:12 0.4007055
17 s7_2:A 0.4177486
18 n7:13 0.6886303
19 n7:14 0.6886303
20 n7:15 0.6886303
21 n7:16 0.7704483
22 s7_3:A2 0.4261332
*RES
1 d7:Y n7:1 736.4706
2 n7:1 n7:2 736.4706
3 n7:2 n7:3 736.4706
4 n7:3 n7:4 736.4706
5 n7:4 n7:5 8.198661
6 n7:5 s7_4:A 8.198661
7 n7:4 n7:6 398.4941
8 n7:6 n7:7 398.4941
9 n7:7 n7:8 378.7294
10 n7:8 s7_1:A 378.7294
11 n7:7 n7:9 442.7294
12 n7:9 s7_5:A 0.7767857
13 s7_1:A n7:10 562.0706
14 n7:10 n7:11 562.0706
15 n7:11 n7:12 562.0706
16 n7:12 s7_2:A 126.1176
17 s7_2:A n7:13 591.3412
18 n7:13 n7:14 591.3412
19 n7:14 n7:15 591.3412
20 n7:15 n7:16 591.3412
21 n7:16 s7_3:A2 731.8588
*END

*D_NET n8 16.74087
*CONN
*I d8:X O *D sky130_fd_sc_hdll__clkbuf_8
*I s8_1:A I *D sky130_fd_sc_hdll__inv_1
*I s8_2:B I *D sky130_fd_sc_hdll__nand2_1
*I s8_3:B1 I *D sky130_fd_sc_hdll__a21oi_1
*I s8_4:A2 I *D sky130_fd_sc_hdll__a21oi_1
*CAP
1 d8:X 0.418136
2 n8:1 0.8362719
3 n8:2 0.8362719
4 n8:3 0.7581255
5 n8:4 0.679979
6 n8:5 0.679979
7 n8:6 0.679979
8 n8:7 0.679979
9 n8:8 0.6591788
10 n8:9 0.4872721
11 s8_2:B 0.2436361
12 s8_3:B1 0.4288273
13 n8:10 0.7065481
14 n8:11 0.7065481
15 n8:12 0.7065481
16 n8:13 0.7065481
17 n8:14 0.7065481
18 n8:15 0.7065481
19 n8:16 0.7065481
20 n8:17 0.7065481
21 n8:18 0.7721162
22 n8:19 1.054315
23 s8_4:A2 0.3257376
24 n8:20 0.6194712
25 n8:21 0.6194712
26 s8_1:A 0.3097356
*RES
1 d8:X n8:1 8.811012
2 n8:1 n8:2 8.811012
3 n8:2 n8:3 8.811012
4 n8:3 n8:4 7.794643
5 n8:4 n8:5 7.794643
6 n8:5 n8:6 7.794643
7 n8:6 n8:7 7.794643
8 n8:7 n8:8 7.794643
9 n8:8 n8:9 5.133929
10 n8:9 s8_2:B 5.133929
11 n8:8 s8_3:B1 1.732143
12 s8_3:B1 n8:10 8.099206
13 n8:10 n8:11 8.099206
14 n8:11 n8:12 8.099206
15 n8:12 n8:13 8.099206
16 n8:13 n8:14 8.099206
17 n8:14 n8:15 8.099206
18 n8:15 n8:16 8.099206
19 n8:16 n8:17 8.099206
20 n8:17 n8:18 8.099206
21 n8:18 n8:19 8.825893
22 n8:19 s8_4:A2 559.4353
23 n8:19 n8:20 6.526786
24 n8:20 n8:21 6.526786
25 n8:21 s8_1:A 6.526786
*END

*D_NET n9 30.21644
*CONN
*I d9:Y O *D sky130_fd_sc_hdll__inv_1
*I s9_1:B I *D sky130_fd_sc_hdll__nand2_1
*I s9_2:A I *D sky130_fd_sc_hdll__clkbuf_8
*CAP
1 d9:Y 0.3875897
2 n9:1 0.7751795
3 n9:2 0.7751795
4 n9:3 0.7751795
5 n9:4 0.7751795
6 n9:5 0.7751795
7 n9:6 0.8030915
8 n9:7 0.8310035
9 n9:8 0.8310035
10 n9:9 0.8310035
11 n9:10 0.8310035
12 n9:11 0.8310035
13 n9:12 0.8310035
14 n9:13 0.8310035
15 n9:14 1.221553
16 n9:15 0.8404293
17 n9:16 0.8404293
18 n9:17 0.8404293
19 n9:18 0.8404293
20 n9:19 0.8404293
21 n9:20 0.8404293
22 n9:21 0.8404293
23 n9:22 0.8404293
24 n9:23 0.8404293
25 n9:24 0.8404293
26 n9:25 0.8404293
27 n9:26 0.8404293
28 n9:27 0.8404293
29 n9:28 0.8404293
30 n9:29 0.8404293
31 n9:30 0.8404293
32 s9_2:A 0.4202147
33 n9:31 0.7716722
34 n9:32 0.7716722
35 n9:33 0.7716722
36 n9:34 0.7716722
37 n9:35 0.7716722
38 s9_1:B 0.3858361
*RES
1 d9:Y n9:1 665.6627
2 n9:1 n9:2 665.6627
3 n9:2 n9:3 665.6627
4 n9:3 n9:4 665.6627
5 n9:4 n9:5 665.6627
6 n9:5 n9:6 665.6627
7 n9:6 n9:7 713.6
8 n9:7 n9:8 713.6
9 n9:8 n9:9 713.6
10 n9:9 n9:10 713.6
11 n9:10 n9:11 713.6
12 n9:11 n9:12 713.6
13 n9:12 n9:13 713.6
14 n9:13 n9:14 713.6
15 n9:14 n9:15 721.6941
16 n9:15 n9:16 721.6941
17 n9:16 n9:17 721.6941
18 n9:17 n9:18 721.6941
19 n9:18 n9:19 721.6941
20 n9:19 n9:20 721.6941
21 n9:20 n9:21 721.6941
22 n9:21 n9:22 721.6941
23 n9:22 n9:23 721.6941
24 n9:23 n9:24 721.6941
25 n9:24 n9:25 721.6941
26 n9:25 n9:26 721.6941
27 n9:26 n9:27 721.6941
28 n9:27 n9:28 721.6941
29 n9:28 n9:29 721.6941
30 n9:29 n9:30 721.6941
31 n9:30 s9_2:A 721.6941
32 n9:14 n9:31 662.651
33 n9:31 n9:32 662.651
34 n9:32 n9:33 662.651
35 n9:33 n9:34 662.651
36 n9:34 n9:35 662.651
37 n9:35 s9_1:B 662.651
*END

*D_NET n10 34.30165
*CONN
*I d10:Y O *D sky130_fd_sc_hdll__nand2_1
*I s10_1:A I *D sky130_fd_sc_hdll__inv_1
*I s10_2:A1 I *D sky130_fd_sc_hdll__a21oi_1
*CAP
1 d10:Y 0.378472
2 n10:1 0.756944
3 n10:2 0.756944
4 n10:3 0.756944
5 n10:4 0.756944
6 n10:5 0.756944
7 n10:6 0.756944
8 n10:7 0.756944
9 n10:8 0.756944
10 n10:9 0.756944
11 n10:10 0.756944
12 n10:11 0.756944
13 n10:12 0.756944
14 n10:13 0.756944
15 n10:14 0.756944
16 n10:15 0.756944
17 n10:16 1.157284
18 n10:17 0.7600499
19 n10:18 0.7600499
20 n10:19 0.7600499
21 n10:20 0.7600499
22 n10:21 0.7600499
23 n10:22 0.7600499
24 n10:23 0.7600499
25 n10:24 0.7600499
26 n10:25 0.7600499
27 n10:26 0.7600499
28 n10:27 0.7600499
29 n10:28 0.7600499
30 n10:29 0.7600499
31 n10:30 0.7600499
32 n10:31 0.7600499
33 n10:32 0.7600499
34 n10:33 0.7600499
35 n10:34 0.7600499
36 n10:35 0.7600499
37 n10:36 0.6844997
38 n10:37 0.7975749
39 n10:38 0.7975749
40 n10:39 0.7975749
41 n10:40 0.7975749
42 n10:41 0.7975749
43 n10:42 0.7975749
44 n10:43 0.7975749
45 s10_1:A 0.3987874
46 s10_2:A1 0.3044748
*RES
1 d10:Y n10:1 8.676897
2 n10:1 n10:2 8.676897
3 n10:2 n10:3 8.676897
4 n10:3 n10:4 8.676897
5 n10:4 n10:5 8.676897
6 n10:5 n10:6 8.676897
7 n10:6 n10:7 8.676897
8 n10:7 n10:8 8.676897
9 n10:8 n10:9 8.676897
10 n10:9 n10:10 8.676897
11 n10:10 n10:11 8.676897
12 n10:11 n10:12 8.676897
13 n10:12 n10:13 8.676897
14 n10:13 n10:14 8.676897
15 n10:14 n10:15 8.676897
16 n10:15 n10:16 8.676897
17 n10:16 n10:17 8.7125
18 n10:17 n10:18 8.7125
19 n10:18 n10:19 8.7125
20 n10:19 n10:20 8.7125
21 n10:20 n10:21 8.7125
22 n10:21 n10:22 8.7125
23 n10:22 n10:23 8.7125
24 n10:23 n10:24 8.7125
25 n10:24 n10:25 8.7125
26 n10:25 n10:26 8.7125
27 n10:26 n10:27 8.7125
28 n10:27 n10:28 8.7125
29 n10:28 n10:29 8.7125
30 n10:29 n10:30 8.7125
31 n10:30 n10:31 8.7125
32 n10:31 n10:32 8.7125
33 n10:32 n10:33 8.7125
34 n10:33 n10:34 8.7125
35 n10:34 n10:35 8.7125
36 n10:35 n10:36 8.7125
37 n10:16 n10:37 684.8941
38 n10:37 n10:38 684.8941
39 n10:38 n10:39 684.8941
40 n10:39 n10:40 684.8941
41 n10:40 n10:41 684.8941
42 n10:41 n10:42 684.8941
43 n10:42 n10:43 684.8941
44 n10:43 s10_1:A 684.8941
45 n10:36 s10_2:A1 522.9176
*END

*D_NET n11 55.92232
*CONN
*I d11:X O *D sky130_fd_sc_hdll__clkbuf_8
*I s11_1:A I *D sky130_fd_sc_hdll__inv_1
*I s11_2:B I *D sky130_fd_sc_hdll__nand2_1
*I s11_3:A I *D sky130_fd_sc_hdll__nand2_1
*I s11_4:A I *D sky130_fd_sc_hdll__clkbuf_8
*I s11_5:A I *D sky130_fd_sc_hdll__inv_1
*CAP
1 d11:X 0.8539835
2 n11:1 0.8641691
3 n11:2 0.8641691
4 n11:3 0.8641691
5 n11:4 0.8641691
6 n11:5 0.8641691
7 n11:6 0.8641691
8 n11:7 0.8641691
9 n11:8 0.8641691
10 n11:9 0.8641691
11 n11:10 0.8641691
12 n11:11 0.8641691
13 n11:12 0.8641691
14 n11:13 0.8641691
15 n11:14 0.8641691
16 n11:15 0.8641691
17 n11:16 0.8641691
18 n11:17 0.8641691
19 n11:18 0.8641691
20 n11:19 0.8641691
21 n11:20 1.230871
22 n11:21 0.8437979
23 n11:22 0.8437979
24 n11:23 0.8437979
25 n11:24 0.8437979
26 n11:25 0.8437979
27 n11:26 0.8437979
28 n11:27 0.7966653
29 n11:28 0.7495326
30 n11:29 0.7495326
31 s11_5:A 0.3747663
32 n11:30 0.7872175
33 n11:31 0.7872175
34 n11:32 0.7872175
35 n11:33 0.7872175
36 n11:34 0.7872175
37 n11:35 0.7872175
38 n11:36 0.7872175
39 n11:37 0.7924211
40 n11:38 0.8103547
41 n11:39 0.8103547
42 n11:40 0.8103547
43 s11_1:A 0.7949226
44 n11:41 0.8099599
45 n11:42 0.8404293
46 n11:43 0.8404293
47 s11_4:A 0.8128826
48 n11:44 0.785336
49 n11:45 0.785336
50 n11:46 0.7545532
51 n11:47 0.7237705
52 n11:48 0.7237705
53 n11:49 0.7237705
54 n11:50 0.7237705
55 n11:51 0.7237705
56 n11:52 0.7237705
57 n11:53 0.7237705
58 n11:54 0.7237705
59 s11_3:A 0.3618852
60 n11:55 0.7976247
61 n11:56 0.7976247
62 n11:57 0.7976247
63 n11:58 0.7976247
64 n11:59 0.7976247
65 n11:60 0.7976247
66 n11:61 0.7976247
67 n11:62 0.7976247
68 n11:63 0.7976247
69 n11:64 0.7976247
70 s11_2:B 0.3988123
*RES
1 d11:X n11:1 742.08
2 n11:1 n11:2 742.08
3 n11:2 n11:3 742.08
4 n11:3 n11:4 742.08
5 n11:4 n11:5 742.08
6 n11:5 n11:6 742.08
7 n11:6 n11:7 742.08
8 n11:7 n11:8 742.08
9 n11:8 n11:9 742.08
10 n11:9 n11:10 742.08
11 n11:10 n11:11 742.08
12 n11:11 n11:12 742.08
13 n11:12 n11:13 742.08
14 n11:13 n11:14 742.08
15 n11:14 n11:15 742.08
16 n11:15 n11:16 742.08
17 n11:16 n11:17 742.08
18 n11:17 n11:18 742.08
19 n11:18 n11:19 742.08
20 n11:19 n11:20 742.08
21 d11:X n11:21 8.890306
22 n11:21 n11:22 8.890306
23 n11:22 n11:23 8.890306
24 n11:23 n11:24 8.890306
25 n11:24 n11:25 8.890306
26 n11:25 n11:26 8.890306
27 n11:26 n11:27 8.890306
28 n11:27 n11:28 643.6392
29 n11:28 n11:29 643.6392
30 n11:29 s11_5:A 643.6392
31 n11:20 n11:30 676
32 n11:30 n11:31 676
33 n11:31 n11:32 676
34 n11:32 n11:33 676
35 n11:33 n11:34 676
36 n11:34 n11:35 676
37 n11:35 n11:36 676
38 n11:36 n11:37 676
39 n11:20 n11:38 8.537946
40 n11:38 n11:39 8.537946
41 n11:39 n11:40 8.537946
42 n11:40 s11_1:A 8.537946
43 s11_1:A n11:41 669.3647
44 n11:41 n11:42 721.6941
45 n11:42 n11:43 721.6941
46 n11:43 s11_4:A 721.6941
47 s11_4:A n11:44 674.3843
48 n11:44 n11:45 674.3843
49 n11:45 n11:46 674.3843
50 n11:46 n11:47 8.296627
51 n11:47 n11:48 8.296627
52 n11:48 n11:49 8.296627
53 n11:49 n11:50 8.296627
54 n11:50 n11:51 8.296627
55 n11:51 n11:52 8.296627
56 n11:52 n11:53 8.296627
57 n11:53 n11:54 8.296627
58 n11:54 s11_3:A 8.296627
59 n11:37 n11:55 684.9369
60 n11:55 n11:56 684.9369
61 n11:56 n11:57 684.9369
62 n11:57 n11:58 684.9369
63 n11:58 n11:59 684.9369
64 n11:59 n11:60 684.9369
65 n11:60 n11:61 684.9369
66 n11:61 n11:62 684.9369
67 n11:62 n11:63 684.9369
68 n11:63 n11:64 684.9369
69 n11:64 s11_2:B 684.9369
*END

*D_NET n12 22.65991
*CONN
*I d12:X O *D sky130_fd_sc_hdll__clkbuf_8
*I s12_1:B I *D sky130_fd_sc_hdll__nand2_1
*I s12_2:A1 I *D sky130_fd_sc_hdll__a21oi_1
*I s12_3:B I *D sky130_fd_sc_hdll__nand2_1
*I s12_4:A2 I *D sky130_fd_sc_hdll__a21oi_1
*CAP
1 d12:X 0.4059664
2 n12:1 0.8119327
3 n12:2 0.8119327
4 n12:3 1.223644
5 n12:4 0.776952
6 n12:5 0.776952
7 n12:6 0.776952
8 n12:7 0.776952
9 n12:8 0.776952
10 s12_1:B 0.388476
11 n12:9 0.8584041
12 n12:10 0.8584041
13 n12:11 0.9673697
14 n12:12 0.7363458
15 n12:13 0.7363458
16 n12:14 0.7363458
17 n12:15 0.7363458
18 n12:16 0.7363458
19 n12:17 0.5218108
20 s12_3:B 0.1699948
21 s12_4:A2 0.5492665
22 n12:18 0.7912573
23 n12:19 0.7912573
24 n12:20 0.7912573
25 n12:21 0.7912573
26 n12:22 0.7912573
27 n12:23 0.7912573
28 n12:24 0.6935089
29 n12:25 0.5957605
30 n12:26 0.5957605
31 n12:27 0.5957605
32 s12_2:A1 0.2978803
*RES
1 d12:X n12:1 697.2235
2 n12:1 n12:2 697.2235
3 n12:2 n12:3 697.2235
4 n12:3 n12:4 8.90625
5 n12:4 n12:5 8.90625
6 n12:5 n12:6 8.90625
7 n12:6 n12:7 8.90625
8 n12:7 n12:8 8.90625
9 n12:8 s12_1:B 8.90625
10 n12:3 n12:9 737.1294
11 n12:9 n12:10 737.1294
12 n12:10 n12:11 737.1294
13 n12:11 n12:12 7.758185
14 n12:12 n12:13 7.758185
15 n12:13 n12:14 7.758185
16 n12:14 n12:15 7.758185
17 n12:15 n12:16 7.758185
18 n12:16 n12:17 7.758185
19 n12:11 s12_3:B 3.897321
20 n12:17 s12_4:A2 3.522321
21 s12_4:A2 n12:18 8.336735
22 n12:18 n12:19 8.336735
23 n12:19 n12:20 8.336735
24 n12:20 n12:21 8.336735
25 n12:21 n12:22 8.336735
26 n12:22 n12:23 8.336735
27 n12:23 n12:24 8.336735
28 n12:24 n12:25 6.829241
29 n12:25 n12:26 6.829241
30 n12:26 n12:27 6.829241
31 n12:27 s12_2:A1 6.829241
*END
