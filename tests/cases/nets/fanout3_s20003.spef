*SPEF "IEEE 1481-1998"
*DESIGN "fanout3_s20003"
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
// python -m keffaudit nets --kind fanout --fanout 3 --seed 20003 --driver sky130_fd_sc_hd__dlclkp_4
// driver sky130_fd_sc_hd__dlclkp_4, receivers sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__dfrtp_4
*D_NET fanout3_s20003 153.09163457883335
*CONN
*I u0:GCLK O *D sky130_fd_sc_hd__dlclkp_4
*I u1:D I *D sky130_fd_sc_hd__sdfxtp_2
*I u2:D I *D sky130_fd_sc_hd__sdfxtp_2
*I u3:D I *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 fanout3_s20003:5 1.5220116122999867
2 fanout3_s20003:9 3.1990773503841443
3 fanout3_s20003:11 3.1990773503841443
4 fanout3_s20003:13 3.1990773503841443
5 fanout3_s20003:15 3.1990773503841443
6 fanout3_s20003:17 3.1990773503841443
7 fanout3_s20003:19 3.6721187571846294
8 fanout3_s20003:21 3.6721187571846294
9 fanout3_s20003:23 3.6721187571846294
10 fanout3_s20003:25 3.6721187571846294
11 fanout3_s20003:29 1.1729820869452026
12 fanout3_s20003:31 3.884818895604703
13 fanout3_s20003:33 3.884818895604703
14 fanout3_s20003:35 3.884818895604703
15 fanout3_s20003:37 3.884818895604703
16 fanout3_s20003:39 3.884818895604703
17 fanout3_s20003:41 3.884818895604703
18 fanout3_s20003:43 3.884818895604703
19 fanout3_s20003:45 3.884818895604703
20 fanout3_s20003:47 3.884818895604703
21 fanout3_s20003:49 3.884818895604703
22 fanout3_s20003:51 3.884818895604703
23 fanout3_s20003:53 3.884818895604703
24 fanout3_s20003:55 3.884818895604703
25 fanout3_s20003:59 1.2051536576704116
26 fanout3_s20003:62 4.279317766488706
27 fanout3_s20003:64 4.279317766488706
28 fanout3_s20003:66 4.279317766488706
29 fanout3_s20003:68 4.279317766488706
30 fanout3_s20003:70 4.279317766488706
31 fanout3_s20003:74 4.087533569600325
32 fanout3_s20003:76 4.087533569600325
33 fanout3_s20003:78 4.087533569600325
34 fanout3_s20003:80 4.087533569600325
35 fanout3_s20003:82 4.087533569600325
36 fanout3_s20003:84 4.087533569600325
37 fanout3_s20003:86 4.087533569600325
38 fanout3_s20003:88 4.087533569600325
39 fanout3_s20003:90 4.087533569600325
40 fanout3_s20003:92 4.087533569600325
41 fanout3_s20003:94 4.087533569600325
42 fanout3_s20003:97 1.6455217003502167
*RES
1 u0:GCLK fanout3_s20003:5 653.4915075955332
2 fanout3_s20003:5 fanout3_s20003:6 653.4915075955332
3 fanout3_s20003:6 fanout3_s20003:7 9.3
4 fanout3_s20003:7 fanout3_s20003:8 4.5
5 fanout3_s20003:8 fanout3_s20003:9 18.335613834887305
6 fanout3_s20003:9 fanout3_s20003:10 18.335613834887305
7 fanout3_s20003:10 fanout3_s20003:11 18.335613834887305
8 fanout3_s20003:11 fanout3_s20003:12 18.335613834887305
9 fanout3_s20003:12 fanout3_s20003:13 18.335613834887305
10 fanout3_s20003:13 fanout3_s20003:14 18.335613834887305
11 fanout3_s20003:14 fanout3_s20003:15 18.335613834887305
12 fanout3_s20003:15 fanout3_s20003:16 18.335613834887305
13 fanout3_s20003:16 fanout3_s20003:17 18.335613834887305
14 fanout3_s20003:17 fanout3_s20003:18 18.335613834887305
15 fanout3_s20003:18 fanout3_s20003:19 21.04686574067945
16 fanout3_s20003:19 fanout3_s20003:20 21.04686574067945
17 fanout3_s20003:20 fanout3_s20003:21 21.04686574067945
18 fanout3_s20003:21 fanout3_s20003:22 21.04686574067945
19 fanout3_s20003:22 fanout3_s20003:23 21.04686574067945
20 fanout3_s20003:23 fanout3_s20003:24 21.04686574067945
21 fanout3_s20003:24 fanout3_s20003:25 21.04686574067945
22 fanout3_s20003:25 fanout3_s20003:26 21.04686574067945
23 fanout3_s20003:26 fanout3_s20003:27 4.5
24 fanout3_s20003:27 fanout3_s20003:28 9.3
25 fanout3_s20003:28 fanout3_s20003:29 503.6320525978303
26 fanout3_s20003:29 u1:D 503.6320525978303
27 fanout3_s20003:7 fanout3_s20003:30 4.5
28 fanout3_s20003:30 fanout3_s20003:31 22.265963365883557
29 fanout3_s20003:31 fanout3_s20003:32 22.265963365883557
30 fanout3_s20003:32 fanout3_s20003:33 22.265963365883557
31 fanout3_s20003:33 fanout3_s20003:34 22.265963365883557
32 fanout3_s20003:34 fanout3_s20003:35 22.265963365883557
33 fanout3_s20003:35 fanout3_s20003:36 22.265963365883557
34 fanout3_s20003:36 fanout3_s20003:37 22.265963365883557
35 fanout3_s20003:37 fanout3_s20003:38 22.265963365883557
36 fanout3_s20003:38 fanout3_s20003:39 22.265963365883557
37 fanout3_s20003:39 fanout3_s20003:40 22.265963365883557
38 fanout3_s20003:40 fanout3_s20003:41 22.265963365883557
39 fanout3_s20003:41 fanout3_s20003:42 22.265963365883557
40 fanout3_s20003:42 fanout3_s20003:43 22.265963365883557
41 fanout3_s20003:43 fanout3_s20003:44 22.265963365883557
42 fanout3_s20003:44 fanout3_s20003:45 22.265963365883557
43 fanout3_s20003:45 fanout3_s20003:46 22.265963365883557
44 fanout3_s20003:46 fanout3_s20003:47 22.265963365883557
45 fanout3_s20003:47 fanout3_s20003:48 22.265963365883557
46 fanout3_s20003:48 fanout3_s20003:49 22.265963365883557
47 fanout3_s20003:49 fanout3_s20003:50 22.265963365883557
48 fanout3_s20003:50 fanout3_s20003:51 22.265963365883557
49 fanout3_s20003:51 fanout3_s20003:52 22.265963365883557
50 fanout3_s20003:52 fanout3_s20003:53 22.265963365883557
51 fanout3_s20003:53 fanout3_s20003:54 22.265963365883557
52 fanout3_s20003:54 fanout3_s20003:55 22.265963365883557
53 fanout3_s20003:55 fanout3_s20003:56 22.265963365883557
54 fanout3_s20003:56 fanout3_s20003:57 4.5
55 fanout3_s20003:57 fanout3_s20003:58 9.3
56 fanout3_s20003:58 fanout3_s20003:59 517.4452509236716
57 fanout3_s20003:59 u2:D 517.4452509236716
58 fanout3_s20003:7 fanout3_s20003:60 4.5
59 fanout3_s20003:60 fanout3_s20003:61 3.41
60 fanout3_s20003:61 fanout3_s20003:62 3.9119352735815256
61 fanout3_s20003:62 fanout3_s20003:63 3.9119352735815256
62 fanout3_s20003:63 fanout3_s20003:64 3.9119352735815256
63 fanout3_s20003:64 fanout3_s20003:65 3.9119352735815256
64 fanout3_s20003:65 fanout3_s20003:66 3.9119352735815256
65 fanout3_s20003:66 fanout3_s20003:67 3.9119352735815256
66 fanout3_s20003:67 fanout3_s20003:68 3.9119352735815256
67 fanout3_s20003:68 fanout3_s20003:69 3.9119352735815256
68 fanout3_s20003:69 fanout3_s20003:70 3.9119352735815256
69 fanout3_s20003:70 fanout3_s20003:71 3.9119352735815256
70 fanout3_s20003:71 fanout3_s20003:72 3.41
71 fanout3_s20003:72 fanout3_s20003:73 4.5
72 fanout3_s20003:73 fanout3_s20003:74 21.53325099348649
73 fanout3_s20003:74 fanout3_s20003:75 21.53325099348649
74 fanout3_s20003:75 fanout3_s20003:76 21.53325099348649
75 fanout3_s20003:76 fanout3_s20003:77 21.53325099348649
76 fanout3_s20003:77 fanout3_s20003:78 21.53325099348649
77 fanout3_s20003:78 fanout3_s20003:79 21.53325099348649
78 fanout3_s20003:79 fanout3_s20003:80 21.53325099348649
79 fanout3_s20003:80 fanout3_s20003:81 21.53325099348649
80 fanout3_s20003:81 fanout3_s20003:82 21.53325099348649
81 fanout3_s20003:82 fanout3_s20003:83 21.53325099348649
82 fanout3_s20003:83 fanout3_s20003:84 21.53325099348649
83 fanout3_s20003:84 fanout3_s20003:85 21.53325099348649
84 fanout3_s20003:85 fanout3_s20003:86 21.53325099348649
85 fanout3_s20003:86 fanout3_s20003:87 21.53325099348649
86 fanout3_s20003:87 fanout3_s20003:88 21.53325099348649
87 fanout3_s20003:88 fanout3_s20003:89 21.53325099348649
88 fanout3_s20003:89 fanout3_s20003:90 21.53325099348649
89 fanout3_s20003:90 fanout3_s20003:91 21.53325099348649
90 fanout3_s20003:91 fanout3_s20003:92 21.53325099348649
91 fanout3_s20003:92 fanout3_s20003:93 21.53325099348649
92 fanout3_s20003:93 fanout3_s20003:94 21.53325099348649
93 fanout3_s20003:94 fanout3_s20003:95 21.53325099348649
94 fanout3_s20003:95 fanout3_s20003:96 9.3
95 fanout3_s20003:96 fanout3_s20003:97 706.5218478313957
96 fanout3_s20003:97 u3:D 706.5218478313957
*END
