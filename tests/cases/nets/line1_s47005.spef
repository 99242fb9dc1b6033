*SPEF "IEEE 1481-1998"
*DESIGN "line1_s47005"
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
// python -m keffaudit nets --kind line --fanout 1 --seed 47005 --driver sky130_fd_sc_hd__dfxtp_1
// driver sky130_fd_sc_hd__dfxtp_1, receivers sky130_fd_sc_hd__dfxtp_1
*D_NET line1_s47005 42.21750446107915
*CONN
*I u0:Q O *D sky130_fd_sc_hd__dfxtp_1
*I u1:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 line1_s47005:3 0.4018902601222422
2 line1_s47005:7 3.068527307056638
3 line1_s47005:9 3.068527307056638
4 line1_s47005:12 3.7995907444241723
5 line1_s47005:14 3.7995907444241723
6 line1_s47005:16 3.7995907444241723
7 line1_s47005:18 3.7995907444241723
8 line1_s47005:20 3.7995907444241723
9 line1_s47005:22 3.7995907444241723
10 line1_s47005:24 3.7995907444241723
11 line1_s47005:26 3.7995907444241723
12 line1_s47005:28 3.7995907444241723
13 line1_s47005:31 1.4822428870260798
*RES
1 u0:Q line1_s47005:3 172.55576097633653
2 line1_s47005:3 line1_s47005:4 172.55576097633653
3 line1_s47005:4 line1_s47005:5 9.3
4 line1_s47005:5 line1_s47005:6 4.5
5 line1_s47005:6 line1_s47005:7 17.587362099025544
6 line1_s47005:7 line1_s47005:8 17.587362099025544
7 line1_s47005:8 line1_s47005:9 17.587362099025544
8 line1_s47005:9 line1_s47005:10 17.587362099025544
9 line1_s47005:10 line1_s47005:11 4.5
10 line1_s47005:11 line1_s47005:12 20.016359444899663
11 line1_s47005:12 line1_s47005:13 20.016359444899663
12 line1_s47005:13 line1_s47005:14 20.016359444899663
13 line1_s47005:14 line1_s47005:15 20.016359444899663
14 line1_s47005:15 line1_s47005:16 20.016359444899663
15 line1_s47005:16 line1_s47005:17 20.016359444899663
16 line1_s47005:17 line1_s47005:18 20.016359444899663
17 line1_s47005:18 line1_s47005:19 20.016359444899663
18 line1_s47005:19 line1_s47005:20 20.016359444899663
19 line1_s47005:20 line1_s47005:21 20.016359444899663
20 line1_s47005:21 line1_s47005:22 20.016359444899663
21 line1_s47005:22 line1_s47005:23 20.016359444899663
22 line1_s47005:23 line1_s47005:24 20.016359444899663
23 line1_s47005:24 line1_s47005:25 20.016359444899663
24 line1_s47005:25 line1_s47005:26 20.016359444899663
25 line1_s47005:26 line1_s47005:27 20.016359444899663
26 line1_s47005:27 line1_s47005:28 20.016359444899663
27 line1_s47005:28 line1_s47005:29 20.016359444899663
28 line1_s47005:29 line1_s47005:30 9.3
29 line1_s47005:30 line1_s47005:31 636.4163919890725
30 line1_s47005:31 u1:D 636.4163919890725
*END
