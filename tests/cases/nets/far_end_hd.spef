*SPEF "IEEE 1481-1998"
*DESIGN "far_end_hd"
*DATE "none"
*VENDOR "faceff"
*PROGRAM "faceff nets --set far_end --library hd"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET far 35.32692
*CONN
*I d1:Y O *D sky130_fd_sc_hd__inv_1
*I s1_1:A I *D sky130_fd_sc_hd__inv_1
*I s1_2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 d1:Y 0.5655231
2 far:1 0.8768172
3 far:2 0.8768172
4 far:3 0.8768172
5 far:4 0.8768172
6 far:5 0.8768172
7 far:6 0.8768172
8 far:7 0.8768172
9 far:8 0.8768172
10 far:9 0.8768172
11 far:10 0.8768172
12 far:11 0.8768172
13 far:12 0.8768172
14 far:13 0.8768172
15 far:14 0.8768172
16 far:15 0.8768172
17 far:16 0.8768172
18 far:17 0.8768172
19 far:18 0.8768172
20 far:19 0.8768172
21 far:20 0.8768172
22 far:21 0.8768172
23 far:22 0.8768172
24 far:23 0.8768172
25 far:24 0.8768172
26 far:25 0.8768172
27 far:26 0.8768172
28 far:27 0.8768172
29 far:28 0.8768172
30 far:29 0.8768172
31 far:30 0.8768172
32 far:31 0.8768172
33 far:32 0.8768172
34 far:33 0.8768172
35 far:34 0.8768172
36 far:35 0.8768172
37 far:36 0.8768172
38 far:37 0.8768172
39 far:38 0.8768172
40 far:39 0.8768172
41 s1_2:A 0.4384086
42 s1_1:A 0.1271145
*RES
1 d1:Y far:1 752.9412
2 far:1 far:2 752.9412
3 far:2 far:3 752.9412
4 far:3 far:4 752.9412
5 far:4 far:5 752.9412
6 far:5 far:6 752.9412
7 far:6 far:7 752.9412
8 far:7 far:8 752.9412
9 far:8 far:9 752.9412
10 far:9 far:10 752.9412
11 far:10 far:11 752.9412
12 far:11 far:12 752.9412
13 far:12 far:13 752.9412
14 far:13 far:14 752.9412
15 far:14 far:15 752.9412
16 far:15 far:16 752.9412
17 far:16 far:17 752.9412
18 far:17 far:18 752.9412
19 far:18 far:19 752.9412
20 far:19 far:20 752.9412
21 far:20 far:21 752.9412
22 far:21 far:22 752.9412
23 far:22 far:23 752.9412
24 far:23 far:24 752.9412
25 far:24 far:25 752.9412
26 far:25 far:26 752.9412
27 far:26 far:27 752.9412
28 far:27 far:28 752.9412
29 far:28 far:29 752.9412
30 far:29 far:30 752.9412
31 far:30 far:31 752.9412
32 far:31 far:32 752.9412
33 far:32 far:33 752.9412
34 far:33 far:34 752.9412
35 far:34 far:35 752.9412
36 far:35 far:36 752.9412
37 far:36 far:37 752.9412
38 far:37 far:38 752.9412
39 far:38 far:39 752.9412
40 far:39 s1_2:A 752.9412
41 d1:Y s1_1:A 2.678571
*END
