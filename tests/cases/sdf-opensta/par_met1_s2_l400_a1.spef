*SPEF "IEEE 1481-1998"
*DESIGN "par_met1_s2_l400_a1"
*DATE "0"
*VENDOR "xtalk"
*PROGRAM "xtalk"
*VERSION "release 1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 A1
*2 V
*3 drv_A1
*4 rcv_A1
*5 drv_V
*6 rcv_V

*D_NET *1 0.0540923708352
*CONN
*I *3:Q O
*I *4:GATE I
*CAP
1 *3:Q 0.000261827909267
2 *1:1 0.000523655818535
3 *1:2 0.000523655818535
4 *1:3 0.000523655818535
5 *1:4 0.000523655818535
6 *1:5 0.000523655818535
7 *1:6 0.000523655818535
8 *1:7 0.000523655818535
9 *1:8 0.000523655818535
10 *1:9 0.000523655818535
11 *1:10 0.000523655818535
12 *1:11 0.000523655818535
13 *1:12 0.000523655818535
14 *1:13 0.000523655818535
15 *1:14 0.000523655818535
16 *1:15 0.000523655818535
17 *1:16 0.000523655818535
18 *1:17 0.000523655818535
19 *1:18 0.000523655818535
20 *1:19 0.000523655818535
21 *1:20 0.000523655818535
22 *1:21 0.000523655818535
23 *1:22 0.000523655818535
24 *1:23 0.000523655818535
25 *1:24 0.000523655818535
26 *1:25 0.000523655818535
27 *1:26 0.000523655818535
28 *1:27 0.000523655818535
29 *1:28 0.000523655818535
30 *1:29 0.000523655818535
31 *1:30 0.000523655818535
32 *1:31 0.000523655818535
33 *1:32 0.000523655818535
34 *1:33 0.000523655818535
35 *1:34 0.000523655818535
36 *1:35 0.000523655818535
37 *1:36 0.000523655818535
38 *1:37 0.000523655818535
39 *1:38 0.000523655818535
40 *1:39 0.000523655818535
41 *4:GATE 0.000261827909267
42 *1:1 *2:1 0.000828653452345
43 *1:10 *2:10 0.000828653452345
44 *1:11 *2:11 0.000828653452345
45 *1:12 *2:12 0.000828653452345
46 *1:13 *2:13 0.000828653452345
47 *1:14 *2:14 0.000828653452345
48 *1:15 *2:15 0.000828653452345
49 *1:16 *2:16 0.000828653452345
50 *1:17 *2:17 0.000828653452345
51 *1:18 *2:18 0.000828653452345
52 *1:19 *2:19 0.000828653452345
53 *1:2 *2:2 0.000828653452345
54 *1:20 *2:20 0.000828653452345
55 *1:21 *2:21 0.000828653452345
56 *1:22 *2:22 0.000828653452345
57 *1:23 *2:23 0.000828653452345
58 *1:24 *2:24 0.000828653452345
59 *1:25 *2:25 0.000828653452345
60 *1:26 *2:26 0.000828653452345
61 *1:27 *2:27 0.000828653452345
62 *1:28 *2:28 0.000828653452345
63 *1:29 *2:29 0.000828653452345
64 *1:3 *2:3 0.000828653452345
65 *1:30 *2:30 0.000828653452345
66 *1:31 *2:31 0.000828653452345
67 *1:32 *2:32 0.000828653452345
68 *1:33 *2:33 0.000828653452345
69 *1:34 *2:34 0.000828653452345
70 *1:35 *2:35 0.000828653452345
71 *1:36 *2:36 0.000828653452345
72 *1:37 *2:37 0.000828653452345
73 *1:38 *2:38 0.000828653452345
74 *1:39 *2:39 0.000828653452345
75 *1:4 *2:4 0.000828653452345
76 *1:5 *2:5 0.000828653452345
77 *1:6 *2:6 0.000828653452345
78 *1:7 *2:7 0.000828653452345
79 *1:8 *2:8 0.000828653452345
80 *1:9 *2:9 0.000828653452345
81 *3:Q *5:Q 0.000414326726172
82 *4:GATE *6:D 0.000414326726172
*RES
1 *3:Q *1:1 8.92857142857
2 *1:1 *1:2 8.92857142857
3 *1:2 *1:3 8.92857142857
4 *1:3 *1:4 8.92857142857
5 *1:4 *1:5 8.92857142857
6 *1:5 *1:6 8.92857142857
7 *1:6 *1:7 8.92857142857
8 *1:7 *1:8 8.92857142857
9 *1:8 *1:9 8.92857142857
10 *1:9 *1:10 8.92857142857
11 *1:10 *1:11 8.92857142857
12 *1:11 *1:12 8.92857142857
13 *1:12 *1:13 8.92857142857
14 *1:13 *1:14 8.92857142857
15 *1:14 *1:15 8.92857142857
16 *1:15 *1:16 8.92857142857
17 *1:16 *1:17 8.92857142857
18 *1:17 *1:18 8.92857142857
19 *1:18 *1:19 8.92857142857
20 *1:19 *1:20 8.92857142857
21 *1:20 *1:21 8.92857142857
22 *1:21 *1:22 8.92857142857
23 *1:22 *1:23 8.92857142857
24 *1:23 *1:24 8.92857142857
25 *1:24 *1:25 8.92857142857
26 *1:25 *1:26 8.92857142857
27 *1:26 *1:27 8.92857142857
28 *1:27 *1:28 8.92857142857
29 *1:28 *1:29 8.92857142857
30 *1:29 *1:30 8.92857142857
31 *1:30 *1:31 8.92857142857
32 *1:31 *1:32 8.92857142857
33 *1:32 *1:33 8.92857142857
34 *1:33 *1:34 8.92857142857
35 *1:34 *1:35 8.92857142857
36 *1:35 *1:36 8.92857142857
37 *1:36 *1:37 8.92857142857
38 *1:37 *1:38 8.92857142857
39 *1:38 *1:39 8.92857142857
40 *1:39 *4:GATE 8.92857142857
*END

*D_NET *2 0.0540923709952
*CONN
*I *5:Q O
*I *6:D I
*CAP
1 *5:Q 0.000261827911268
2 *2:1 0.000523655822536
3 *2:2 0.000523655822536
4 *2:3 0.000523655822536
5 *2:4 0.000523655822536
6 *2:5 0.000523655822536
7 *2:6 0.000523655822536
8 *2:7 0.000523655822536
9 *2:8 0.000523655822536
10 *2:9 0.000523655822536
11 *2:10 0.000523655822536
12 *2:11 0.000523655822536
13 *2:12 0.000523655822536
14 *2:13 0.000523655822536
15 *2:14 0.000523655822536
16 *2:15 0.000523655822536
17 *2:16 0.000523655822536
18 *2:17 0.000523655822536
19 *2:18 0.000523655822536
20 *2:19 0.000523655822536
21 *2:20 0.000523655822536
22 *2:21 0.000523655822536
23 *2:22 0.000523655822536
24 *2:23 0.000523655822536
25 *2:24 0.000523655822536
26 *2:25 0.000523655822536
27 *2:26 0.000523655822536
28 *2:27 0.000523655822536
29 *2:28 0.000523655822536
30 *2:29 0.000523655822536
31 *2:30 0.000523655822536
32 *2:31 0.000523655822536
33 *2:32 0.000523655822536
34 *2:33 0.000523655822536
35 *2:34 0.000523655822536
36 *2:35 0.000523655822536
37 *2:36 0.000523655822536
38 *2:37 0.000523655822536
39 *2:38 0.000523655822536
40 *2:39 0.000523655822536
41 *6:D 0.000261827911268
42 *2:1 *1:1 0.000828653452345
43 *2:10 *1:10 0.000828653452345
44 *2:11 *1:11 0.000828653452345
45 *2:12 *1:12 0.000828653452345
46 *2:13 *1:13 0.000828653452345
47 *2:14 *1:14 0.000828653452345
48 *2:15 *1:15 0.000828653452345
49 *2:16 *1:16 0.000828653452345
50 *2:17 *1:17 0.000828653452345
51 *2:18 *1:18 0.000828653452345
52 *2:19 *1:19 0.000828653452345
53 *2:2 *1:2 0.000828653452345
54 *2:20 *1:20 0.000828653452345
55 *2:21 *1:21 0.000828653452345
56 *2:22 *1:22 0.000828653452345
57 *2:23 *1:23 0.000828653452345
58 *2:24 *1:24 0.000828653452345
59 *2:25 *1:25 0.000828653452345
60 *2:26 *1:26 0.000828653452345
61 *2:27 *1:27 0.000828653452345
62 *2:28 *1:28 0.000828653452345
63 *2:29 *1:29 0.000828653452345
64 *2:3 *1:3 0.000828653452345
65 *2:30 *1:30 0.000828653452345
66 *2:31 *1:31 0.000828653452345
67 *2:32 *1:32 0.000828653452345
68 *2:33 *1:33 0.000828653452345
69 *2:34 *1:34 0.000828653452345
70 *2:35 *1:35 0.000828653452345
71 *2:36 *1:36 0.000828653452345
72 *2:37 *1:37 0.000828653452345
73 *2:38 *1:38 0.000828653452345
74 *2:39 *1:39 0.000828653452345
75 *2:4 *1:4 0.000828653452345
76 *2:5 *1:5 0.000828653452345
77 *2:6 *1:6 0.000828653452345
78 *2:7 *1:7 0.000828653452345
79 *2:8 *1:8 0.000828653452345
80 *2:9 *1:9 0.000828653452345
81 *5:Q *3:Q 0.000414326726172
82 *6:D *4:GATE 0.000414326726172
*RES
1 *5:Q *2:1 8.92857142857
2 *2:1 *2:2 8.92857142857
3 *2:2 *2:3 8.92857142857
4 *2:3 *2:4 8.92857142857
5 *2:4 *2:5 8.92857142857
6 *2:5 *2:6 8.92857142857
7 *2:6 *2:7 8.92857142857
8 *2:7 *2:8 8.92857142857
9 *2:8 *2:9 8.92857142857
10 *2:9 *2:10 8.92857142857
11 *2:10 *2:11 8.92857142857
12 *2:11 *2:12 8.92857142857
13 *2:12 *2:13 8.92857142857
14 *2:13 *2:14 8.92857142857
15 *2:14 *2:15 8.92857142857
16 *2:15 *2:16 8.92857142857
17 *2:16 *2:17 8.92857142857
18 *2:17 *2:18 8.92857142857
19 *2:18 *2:19 8.92857142857
20 *2:19 *2:20 8.92857142857
21 *2:20 *2:21 8.92857142857
22 *2:21 *2:22 8.92857142857
23 *2:22 *2:23 8.92857142857
24 *2:23 *2:24 8.92857142857
25 *2:24 *2:25 8.92857142857
26 *2:25 *2:26 8.92857142857
27 *2:26 *2:27 8.92857142857
28 *2:27 *2:28 8.92857142857
29 *2:28 *2:29 8.92857142857
30 *2:29 *2:30 8.92857142857
31 *2:30 *2:31 8.92857142857
32 *2:31 *2:32 8.92857142857
33 *2:32 *2:33 8.92857142857
34 *2:33 *2:34 8.92857142857
35 *2:34 *2:35 8.92857142857
36 *2:35 *2:36 8.92857142857
37 *2:36 *2:37 8.92857142857
38 *2:37 *2:38 8.92857142857
39 *2:38 *2:39 8.92857142857
40 *2:39 *6:D 8.92857142857
*END
