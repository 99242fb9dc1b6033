*SPEF "IEEE 1481-1998"
*DESIGN "fanout3_s20007"
*DATE "not recorded"
*VENDOR "keffaudit"
*PROGRAM "keffaudit nets"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// case of python -m keffaudit nets --cases, alone:
// python -m keffaudit nets --kind fanout --fanout 3 --seed 20007 --driver sky130_fd_sc_hd__dfrtp_4
// driver sky130_fd_sc_hd__dfrtp_4, receivers sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dfxtp_1
*D_NET fanout3_s20007 115.94138754653734
*CONN
*I u0:Q O *D sky130_fd_sc_hd__dfrtp_4
*I u1:D I *D sky130_fd_sc_hd__sdfxtp_2
*I u2:D I *D sky130_fd_sc_hd__dlxtp_1
*I u3:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 fanout3_s20007:5 1.7291916233567688
2 fanout3_s20007:8 3.979371499778175
3 fanout3_s20007:10 3.979371499778175
4 fanout3_s20007:12 3.979371499778175
5 fanout3_s20007:14 3.979371499778175
6 fanout3_s20007:16 3.979371499778175
7 fanout3_s20007:18 3.979371499778175
8 fanout3_s20007:20 3.979371499778175
9 fanout3_s20007:23 1.4456461334325548
10 fanout3_s20007:24 0.25464076429740123
11 fanout3_s20007:28 0.5843909432137223
12 fanout3_s20007:30 2.7111704116478332
13 fanout3_s20007:32 2.7111704116478332
14 fanout3_s20007:37 1.5041860045289308
15 fanout3_s20007:38 4.019509730030519
16 fanout3_s20007:40 4.019509730030519
17 fanout3_s20007:42 4.019509730030519
18 fanout3_s20007:44 4.019509730030519
19 fanout3_s20007:46 4.019509730030519
20 fanout3_s20007:48 4.019509730030519
21 fanout3_s20007:50 4.019509730030519
22 fanout3_s20007:52 4.019509730030519
23 fanout3_s20007:54 4.019509730030519
24 fanout3_s20007:56 4.019509730030519
25 fanout3_s20007:58 4.019509730030519
26 fanout3_s20007:60 4.019509730030519
27 fanout3_s20007:62 4.019509730030519
28 fanout3_s20007:64 4.019509730030519
29 fanout3_s20007:66 4.019509730030519
30 fanout3_s20007:68 4.019509730030519
31 fanout3_s20007:70 4.019509730030519
32 fanout3_s20007:72 4.019509730030519
33 fanout3_s20007:74 4.019509730030519
34 fanout3_s20007:77 0.7747058853851532
*RES
1 u0:Q fanout3_s20007:5 742.4463990530043
2 fanout3_s20007:5 fanout3_s20007:6 742.4463990530043
3 fanout3_s20007:6 fanout3_s20007:7 9.3
4 fanout3_s20007:7 fanout3_s20007:8 20.96344992450516
5 fanout3_s20007:8 fanout3_s20007:9 20.96344992450516
6 fanout3_s20007:9 fanout3_s20007:10 20.96344992450516
7 fanout3_s20007:10 fanout3_s20007:11 20.96344992450516
8 fanout3_s20007:11 fanout3_s20007:12 20.96344992450516
9 fanout3_s20007:12 fanout3_s20007:13 20.96344992450516
10 fanout3_s20007:13 fanout3_s20007:14 20.96344992450516
11 fanout3_s20007:14 fanout3_s20007:15 20.96344992450516
12 fanout3_s20007:15 fanout3_s20007:16 20.96344992450516
13 fanout3_s20007:16 fanout3_s20007:17 20.96344992450516
14 fanout3_s20007:17 fanout3_s20007:18 20.96344992450516
15 fanout3_s20007:18 fanout3_s20007:19 20.96344992450516
16 fanout3_s20007:19 fanout3_s20007:20 20.96344992450516
17 fanout3_s20007:20 fanout3_s20007:21 20.96344992450516
18 fanout3_s20007:21 fanout3_s20007:22 9.3
19 fanout3_s20007:22 fanout3_s20007:23 620.7031953973626
20 fanout3_s20007:23 u1:D 620.7031953973626
21 fanout3_s20007:7 fanout3_s20007:24 1.3414552804089437
22 fanout3_s20007:24 fanout3_s20007:25 1.3414552804089437
23 fanout3_s20007:25 fanout3_s20007:26 4.5
24 fanout3_s20007:26 fanout3_s20007:27 3.41
25 fanout3_s20007:27 fanout3_s20007:28 0.5342205624975459
26 fanout3_s20007:28 fanout3_s20007:29 0.5342205624975459
27 fanout3_s20007:29 fanout3_s20007:30 2.4784144914571615
28 fanout3_s20007:30 fanout3_s20007:31 2.4784144914571615
29 fanout3_s20007:31 fanout3_s20007:32 2.4784144914571615
30 fanout3_s20007:32 fanout3_s20007:33 2.4784144914571615
31 fanout3_s20007:33 fanout3_s20007:34 3.41
32 fanout3_s20007:34 fanout3_s20007:35 4.5
33 fanout3_s20007:35 fanout3_s20007:36 9.3
34 fanout3_s20007:36 fanout3_s20007:37 645.8378975954685
35 fanout3_s20007:37 u2:D 645.8378975954685
36 fanout3_s20007:7 fanout3_s20007:38 21.17489934057505
37 fanout3_s20007:38 fanout3_s20007:39 21.17489934057505
38 fanout3_s20007:39 fanout3_s20007:40 21.17489934057505
39 fanout3_s20007:40 fanout3_s20007:41 21.17489934057505
40 fanout3_s20007:41 fanout3_s20007:42 21.17489934057505
41 fanout3_s20007:42 fanout3_s20007:43 21.17489934057505
42 fanout3_s20007:43 fanout3_s20007:44 21.17489934057505
43 fanout3_s20007:44 fanout3_s20007:45 21.17489934057505
44 fanout3_s20007:45 fanout3_s20007:46 21.17489934057505
45 fanout3_s20007:46 fanout3_s20007:47 21.17489934057505
46 fanout3_s20007:47 fanout3_s20007:48 21.17489934057505
47 fanout3_s20007:48 fanout3_s20007:49 21.17489934057505
48 fanout3_s20007:49 fanout3_s20007:50 21.17489934057505
49 fanout3_s20007:50 fanout3_s20007:51 21.17489934057505
50 fanout3_s20007:51 fanout3_s20007:52 21.17489934057505
51 fanout3_s20007:52 fanout3_s20007:53 21.17489934057505
52 fanout3_s20007:53 fanout3_s20007:54 21.17489934057505
53 fanout3_s20007:54 fanout3_s20007:55 21.17489934057505
54 fanout3_s20007:55 fanout3_s20007:56 21.17489934057505
55 fanout3_s20007:56 fanout3_s20007:57 21.17489934057505
56 fanout3_s20007:57 fanout3_s20007:58 21.17489934057505
57 fanout3_s20007:58 fanout3_s20007:59 21.17489934057505
58 fanout3_s20007:59 fanout3_s20007:60 21.17489934057505
59 fanout3_s20007:60 fanout3_s20007:61 21.17489934057505
60 fanout3_s20007:61 fanout3_s20007:62 21.17489934057505
61 fanout3_s20007:62 fanout3_s20007:63 21.17489934057505
62 fanout3_s20007:63 fanout3_s20007:64 21.17489934057505
63 fanout3_s20007:64 fanout3_s20007:65 21.17489934057505
64 fanout3_s20007:65 fanout3_s20007:66 21.17489934057505
65 fanout3_s20007:66 fanout3_s20007:67 21.17489934057505
66 fanout3_s20007:67 fanout3_s20007:68 21.17489934057505
67 fanout3_s20007:68 fanout3_s20007:69 21.17489934057505
68 fanout3_s20007:69 fanout3_s20007:70 21.17489934057505
69 fanout3_s20007:70 fanout3_s20007:71 21.17489934057505
70 fanout3_s20007:71 fanout3_s20007:72 21.17489934057505
71 fanout3_s20007:72 fanout3_s20007:73 21.17489934057505
72 fanout3_s20007:73 fanout3_s20007:74 21.17489934057505
73 fanout3_s20007:74 fanout3_s20007:75 21.17489934057505
74 fanout3_s20007:75 fanout3_s20007:76 9.3
75 fanout3_s20007:76 fanout3_s20007:77 332.62802523460124
76 fanout3_s20007:77 u3:D 332.62802523460124
*END
