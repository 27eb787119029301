* sky130_fd_sc_hd__sdfxtp_1 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__sdfxtp_1 CLK D SCD SCE VGND VNB VPB VPWR Q
X0 a_640_369.t0 a_299_47.t3 a_556_369.t2 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.1024 pd=0.96 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0
X1 a_933_413.t0 a_193_47.t5 a_556_369.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.06615 pd=0.735 as=0.1281 ps=1.45 w=0.42 l=0.15 nrd=0 nrs=0
X2 a_556_369.t3 D.t1 a_467_369.t0 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.0944 ps=0.935 w=0.64 l=0.15 nrd=0 nrs=0
X3 a_1030_47.t1 a_193_47.t3 a_933_413.t3 VNB.t7 sky130_fd_pr__special_nfet_01v8 ad=0.0687 pd=0.76 as=0.0594 ps=0.69 w=0.36 l=0.15 nrd=0 nrs=0
X4 a_1092_183.t3 a_933_413.t4 VGND.t6 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.0989 pd=0.995 as=0.1493 ps=1.22 w=0.64 l=0.15 nrd=0 nrs=0
X5 VPWR.t7 a_1349_413.t5 a_1520_315.t0 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.1525 pd=1.305 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0
X6 VPWR.t3 SCE.t3 a_299_47.t0 VPB.t14 sky130_fd_pr__pfet_01v8_hvt ad=0.088 pd=0.915 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X7 Q.t1 a_1520_315.t4 VPWR.t5 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.1525 ps=1.305 w=1 l=0.15 nrd=0 nrs=0
X8 VPWR.t0 CLK.t1 a_27_47.t0 VPB.t12 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X9 a_467_369.t1 SCE.t2 VPWR.t2 VPB.t15 sky130_fd_pr__pfet_01v8_hvt ad=0.0944 pd=0.935 as=0.088 ps=0.915 w=0.64 l=0.15 nrd=0 nrs=0
X10 a_1026_413.t1 a_27_47.t6 a_933_413.t1 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.06615 ps=0.735 w=0.42 l=0.15 nrd=0 nrs=0
X11 a_657_47.t1 SCE.t0 a_556_369.t5 VNB.t15 sky130_fd_pr__nfet_01v8 ad=0.0483 pd=0.65 as=0.0693 ps=0.75 w=0.42 l=0.15 nrd=0 nrs=0
X12 VPWR.t4 a_1520_315.t5 a_1433_413.t1 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.1575 pd=1.59 as=0.09135 ps=0.855 w=0.42 l=0.15 nrd=0 nrs=0
X13 Q.t0 a_1520_315.t2 VGND.t3 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.09912 ps=0.955 w=0.65 l=0.15 nrd=0 nrs=0
X14 a_933_413.t2 a_27_47.t3 a_556_369.t1 VNB.t5 sky130_fd_pr__special_nfet_01v8 ad=0.0594 pd=0.69 as=0.099 ps=1.27 w=0.36 l=0.15 nrd=0 nrs=0
X15 VPWR.t8 a_1092_183.t5 a_1026_413.t0 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.17887 pd=1.26 as=0.0693 ps=0.75 w=0.42 l=0.15 nrd=0 nrs=0
X16 VGND.t7 a_1092_183.t4 a_1030_47.t0 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.1493 pd=1.22 as=0.0687 ps=0.76 w=0.42 l=0.15 nrd=0 nrs=0
X17 VGND.t4 a_1520_315.t3 a_1478_47.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15 nrd=0 nrs=0
X18 a_193_47.t1 a_27_47.t5 VGND.t8 VNB.t9 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X19 a_483_47.t0 a_299_47.t2 VGND.t9 VNB.t10 sky130_fd_pr__nfet_01v8 ad=0.0504 pd=0.66 as=0.0714 ps=0.76 w=0.42 l=0.15 nrd=0 nrs=0
X20 a_1478_47.t1 a_27_47.t2 a_1349_413.t1 VNB.t4 sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0657 ps=0.725 w=0.36 l=0.15 nrd=0 nrs=0
X21 VPWR.t1 SCD.t1 a_640_369.t1 VPB.t13 sky130_fd_pr__pfet_01v8_hvt ad=0.1728 pd=1.82 as=0.1024 ps=0.96 w=0.64 l=0.15 nrd=0 nrs=0
X22 a_1433_413.t0 a_193_47.t4 a_1349_413.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.09135 pd=0.855 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X23 VGND.t2 SCE.t1 a_299_47.t1 VNB.t14 sky130_fd_pr__nfet_01v8 ad=0.0714 pd=0.76 as=0.1176 ps=1.4 w=0.42 l=0.15 nrd=0 nrs=0
X24 a_1092_183.t2 a_933_413.t5 VPWR.t6 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.1095 pd=1.075 as=0.17887 ps=1.26 w=0.75 l=0.15 nrd=0 nrs=0
X25 a_1349_413.t3 a_27_47.t4 a_1092_183.t1 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1095 ps=1.075 w=0.42 l=0.15 nrd=0 nrs=0
X26 VGND.t5 a_1349_413.t4 a_1520_315.t1 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.09912 pd=0.955 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0
X27 VGND.t0 SCD.t0 a_657_47.t0 VNB.t13 sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.0483 ps=0.65 w=0.42 l=0.15 nrd=0 nrs=0
X28 a_193_47.t0 a_27_47.t7 VPWR.t9 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0
X29 a_1349_413.t2 a_193_47.t2 a_1092_183.t0 VNB.t8 sky130_fd_pr__special_nfet_01v8 ad=0.0657 pd=0.725 as=0.0989 ps=0.995 w=0.36 l=0.15 nrd=0 nrs=0
X30 VGND.t1 CLK.t0 a_27_47.t1 VNB.t12 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X31 a_556_369.t4 D.t0 a_483_47.t1 VNB.t11 sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0504 ps=0.66 w=0.42 l=0.15 nrd=0 nrs=0
R0 Q Q.n0 591.865
R1 Q.n3 Q.n0 585
R2 Q.n2 Q.n0 585
R3 Q.n1 Q.t0 129.19
R4 Q.n2 Q.n1 65.0342
R5 Q.n0 Q.t1 26.5955
R6 Q.n3 Q 6.86427
R7 Q Q.n3 5.75122
R8 Q Q.n2 5.75122
R9 Q.n1 Q 5.5918
R10 VGND.n4 VGND.t0 262.178
R11 VGND.n10 VGND.t4 239.139
R12 VGND.n12 VGND.n11 225.395
R13 VGND.n36 VGND.n35 199.739
R14 VGND.n7 VGND.n6 199.53
R15 VGND.n2 VGND.n1 198.357
R16 VGND.n6 VGND.t7 87.1434
R17 VGND.n6 VGND.t6 66.2951
R18 VGND.n1 VGND.t2 57.1434
R19 VGND.n1 VGND.t9 40.0005
R20 VGND.n35 VGND.t8 38.5719
R21 VGND.n35 VGND.t1 38.5719
R22 VGND.n15 VGND.n9 34.6358
R23 VGND.n16 VGND.n15 34.6358
R24 VGND.n17 VGND.n16 34.6358
R25 VGND.n22 VGND.n21 34.6358
R26 VGND.n23 VGND.n22 34.6358
R27 VGND.n28 VGND.n27 34.6358
R28 VGND.n29 VGND.n28 34.6358
R29 VGND.n34 VGND.n33 34.6358
R30 VGND.n23 VGND.n4 30.8711
R31 VGND.n21 VGND.n7 30.1181
R32 VGND.n11 VGND.t5 28.6159
R33 VGND.n11 VGND.t3 27.6928
R34 VGND.n33 VGND.n2 26.3534
R35 VGND.n27 VGND.n4 23.3417
R36 VGND.n36 VGND.n34 22.9652
R37 VGND.n29 VGND.n2 16.9417
R38 VGND.n17 VGND.n7 11.2946
R39 VGND.n10 VGND.n9 9.41227
R40 VGND.n34 VGND.n0 9.3005
R41 VGND.n33 VGND.n32 9.3005
R42 VGND.n31 VGND.n2 9.3005
R43 VGND.n30 VGND.n29 9.3005
R44 VGND.n28 VGND.n3 9.3005
R45 VGND.n27 VGND.n26 9.3005
R46 VGND.n13 VGND.n9 9.3005
R47 VGND.n15 VGND.n14 9.3005
R48 VGND.n16 VGND.n8 9.3005
R49 VGND.n18 VGND.n17 9.3005
R50 VGND.n19 VGND.n7 9.3005
R51 VGND.n21 VGND.n20 9.3005
R52 VGND.n22 VGND.n5 9.3005
R53 VGND.n24 VGND.n23 9.3005
R54 VGND.n25 VGND.n4 9.3005
R55 VGND.n12 VGND.n10 7.22337
R56 VGND.n37 VGND.n36 7.12063
R57 VGND.n13 VGND.n12 0.435082
R58 VGND.n37 VGND.n0 0.148519
R59 VGND.n14 VGND.n13 0.120292
R60 VGND.n14 VGND.n8 0.120292
R61 VGND.n18 VGND.n8 0.120292
R62 VGND.n19 VGND.n18 0.120292
R63 VGND.n20 VGND.n19 0.120292
R64 VGND.n20 VGND.n5 0.120292
R65 VGND.n24 VGND.n5 0.120292
R66 VGND.n25 VGND.n24 0.120292
R67 VGND.n26 VGND.n25 0.120292
R68 VGND.n26 VGND.n3 0.120292
R69 VGND.n30 VGND.n3 0.120292
R70 VGND.n31 VGND.n30 0.120292
R71 VGND.n32 VGND.n31 0.120292
R72 VGND.n32 VGND.n0 0.120292
R73 VGND VGND.n37 0.114842
R74 VPWR.n5 VPWR.t1 730.99
R75 VPWR.n10 VPWR.t4 717.543
R76 VPWR.n37 VPWR.n1 604.394
R77 VPWR.n3 VPWR.n2 600.128
R78 VPWR.n12 VPWR.n11 340.231
R79 VPWR.n18 VPWR.n17 320.976
R80 VPWR.n17 VPWR.t8 113.98
R81 VPWR.n2 VPWR.t2 43.0943
R82 VPWR.n1 VPWR.t9 41.5552
R83 VPWR.n1 VPWR.t0 41.5552
R84 VPWR.n2 VPWR.t3 41.5552
R85 VPWR.n17 VPWR.t6 35.4605
R86 VPWR.n36 VPWR.n35 34.6358
R87 VPWR.n30 VPWR.n29 34.6358
R88 VPWR.n31 VPWR.n30 34.6358
R89 VPWR.n15 VPWR.n9 34.6358
R90 VPWR.n16 VPWR.n15 34.6358
R91 VPWR.n19 VPWR.n16 34.6358
R92 VPWR.n23 VPWR.n7 34.6358
R93 VPWR.n24 VPWR.n23 34.6358
R94 VPWR.n25 VPWR.n24 34.6358
R95 VPWR.n25 VPWR.n5 33.5064
R96 VPWR.n11 VPWR.t7 30.5355
R97 VPWR.n11 VPWR.t5 29.5505
R98 VPWR.n31 VPWR.n3 24.0946
R99 VPWR.n37 VPWR.n36 22.5887
R100 VPWR.n29 VPWR.n5 21.0829
R101 VPWR.n35 VPWR.n3 20.3299
R102 VPWR.n18 VPWR.n7 17.6946
R103 VPWR.n19 VPWR.n18 16.9417
R104 VPWR.n10 VPWR.n9 15.0593
R105 VPWR.n13 VPWR.n9 9.3005
R106 VPWR.n15 VPWR.n14 9.3005
R107 VPWR.n16 VPWR.n8 9.3005
R108 VPWR.n20 VPWR.n19 9.3005
R109 VPWR.n21 VPWR.n7 9.3005
R110 VPWR.n23 VPWR.n22 9.3005
R111 VPWR.n24 VPWR.n6 9.3005
R112 VPWR.n26 VPWR.n25 9.3005
R113 VPWR.n27 VPWR.n5 9.3005
R114 VPWR.n29 VPWR.n28 9.3005
R115 VPWR.n30 VPWR.n4 9.3005
R116 VPWR.n32 VPWR.n31 9.3005
R117 VPWR.n33 VPWR.n3 9.3005
R118 VPWR.n35 VPWR.n34 9.3005
R119 VPWR.n36 VPWR.n0 9.3005
R120 VPWR.n12 VPWR.n10 7.19098
R121 VPWR.n38 VPWR.n37 7.14087
R122 VPWR.n13 VPWR.n12 0.439982
R123 VPWR.n38 VPWR.n0 0.148262
R124 VPWR.n14 VPWR.n13 0.120292
R125 VPWR.n14 VPWR.n8 0.120292
R126 VPWR.n20 VPWR.n8 0.120292
R127 VPWR.n21 VPWR.n20 0.120292
R128 VPWR.n22 VPWR.n21 0.120292
R129 VPWR.n22 VPWR.n6 0.120292
R130 VPWR.n26 VPWR.n6 0.120292
R131 VPWR.n27 VPWR.n26 0.120292
R132 VPWR.n28 VPWR.n27 0.120292
R133 VPWR.n28 VPWR.n4 0.120292
R134 VPWR.n32 VPWR.n4 0.120292
R135 VPWR.n33 VPWR.n32 0.120292
R136 VPWR.n34 VPWR.n33 0.120292
R137 VPWR.n34 VPWR.n0 0.120292
R138 VPWR VPWR.n38 0.115103
R139 SCD.n0 SCD.t0 255.15
R140 SCD.n0 SCD.t1 236.115
R141 SCD SCD.n0 158.958
R142 D.n0 D.t0 321.87
R143 D.n0 D.t1 183.696
R144 D D.n0 159.758
R145 SCE.n2 SCE.t0 331.443
R146 SCE.n1 SCE.t1 319.83
R147 SCE.n2 SCE.n1 260.62
R148 SCE.n0 SCE.t2 244.214
R149 SCE.n0 SCE.t3 175.542
R150 SCE SCE.n2 20.1148
R151 SCE.n1 SCE.n0 9.32953
R152 CLK.n0 CLK.t1 294.557
R153 CLK.n0 CLK.t0 209.403
R154 CLK CLK.n0 154.069
R155 VPB.t2 VPB.t5 624.456
R156 VPB.t13 VPB.t0 588.942
R157 VPB.t7 VPB.t14 556.386
R158 VPB.t6 VPB.t4 390.654
R159 VPB.t1 VPB.t2 346.262
R160 VPB.t8 VPB.t6 284.113
R161 VPB.t4 VPB.t10 281.154
R162 VPB.t9 VPB.t13 278.193
R163 VPB.t0 VPB.t8 275.235
R164 VPB.t5 VPB.t3 269.315
R165 VPB.t15 VPB.t11 263.397
R166 VPB.t14 VPB.t15 251.559
R167 VPB.t10 VPB.t1 248.599
R168 VPB.t11 VPB.t9 248.599
R169 VPB.t12 VPB.t7 248.599
R170 VPB VPB.t12 145.017
R171 VNB.t13 VNB.t5 2862.14
R172 VNB.t9 VNB.t14 2733.98
R173 VNB.t1 VNB.t2 2677.02
R174 VNB.t6 VNB.t3 2078.96
R175 VNB.t8 VNB.t4 1466.67
R176 VNB.t3 VNB.t8 1438.19
R177 VNB.t7 VNB.t6 1395.47
R178 VNB.t14 VNB.t10 1395.47
R179 VNB.t5 VNB.t7 1366.99
R180 VNB.t11 VNB.t15 1366.99
R181 VNB.t4 VNB.t1 1352.75
R182 VNB.t2 VNB.t0 1295.79
R183 VNB.t12 VNB.t9 1196.12
R184 VNB.t10 VNB.t11 1110.68
R185 VNB.t15 VNB.t13 1082.2
R186 VNB VNB.t12 683.495
R187 a_1478_47.t1 a_1478_47.t0 93.0601
R188 a_1030_47.t1 a_1030_47.t0 98.0601
R189 a_1433_413.t0 a_1433_413.t1 204.036
R190 a_657_47.t0 a_657_47.t1 65.7148
R191 a_483_47.t0 a_483_47.t1 68.5719
R192 a_1026_413.t0 a_1026_413.t1 154.786
R193 a_640_369.t0 a_640_369.t1 98.5005
R194 a_556_369.t1 a_556_369.n2 250.072
R195 a_556_369.n2 a_556_369.n3 300.954
R196 a_556_369.n3 a_556_369.t4 54.2862
R197 a_556_369.n3 a_556_369.t5 40.0005
R198 a_556_369.n2 a_556_369.n0 70.777
R199 a_556_369.n0 a_556_369.n1 705.471
R200 a_556_369.n1 a_556_369.t3 41.5552
R201 a_556_369.n1 a_556_369.t2 41.5552
R202 a_556_369.n0 a_556_369.t0 685.899
R203 a_467_369.t0 a_467_369.t1 90.8052
R204 a_1349_413.n0 a_1349_413.t2 73.3338
R205 a_1349_413.t1 a_1349_413.n0 48.3338
R206 a_1349_413.n0 a_1349_413.n3 243.993
R207 a_1349_413.n3 a_1349_413.n2 693.449
R208 a_1349_413.n2 a_1349_413.t3 63.3219
R209 a_1349_413.n2 a_1349_413.t0 63.3219
R210 a_1349_413.n3 a_1349_413.n1 249.922
R211 a_1349_413.n1 a_1349_413.t5 212.081
R212 a_1349_413.n1 a_1349_413.t4 139.78
R213 a_1520_315.t1 a_1520_315.n2 151.163
R214 a_1520_315.n2 a_1520_315.n3 172.559
R215 a_1520_315.n3 a_1520_315.t2 164.633
R216 a_1520_315.n3 a_1520_315.t4 236.934
R217 a_1520_315.n0 a_1520_315.n1 178.752
R218 a_1520_315.n2 a_1520_315.n0 21.7432
R219 a_1520_315.n0 a_1520_315.t0 412.077
R220 a_1520_315.n1 a_1520_315.t3 383.5
R221 a_1520_315.n1 a_1520_315.t5 139.286
R222 a_933_413.t2 a_933_413.n0 65.0005
R223 a_933_413.n0 a_933_413.t3 45.0005
R224 a_933_413.n0 a_933_413.n3 300.243
R225 a_933_413.n3 a_933_413.n1 168.738
R226 a_933_413.n3 a_933_413.n2 693.048
R227 a_933_413.n2 a_933_413.t0 75.0481
R228 a_933_413.n2 a_933_413.t1 72.7029
R229 a_933_413.n1 a_933_413.t4 226.541
R230 a_933_413.n1 a_933_413.t5 196.013
R231 a_1092_183.n0 a_1092_183.t3 36.7713
R232 a_1092_183.t0 a_1092_183.n0 63.3338
R233 a_1092_183.n0 a_1092_183.n2 218.13
R234 a_1092_183.n2 a_1092_183.n3 185.308
R235 a_1092_183.n3 a_1092_183.t4 128.1
R236 a_1092_183.n3 a_1092_183.t5 433.8
R237 a_1092_183.n2 a_1092_183.n1 674.014
R238 a_1092_183.n1 a_1092_183.t2 37.5243
R239 a_1092_183.n1 a_1092_183.t1 89.1195
R240 a_193_47.t1 a_193_47.n0 244.006
R241 a_193_47.n2 a_193_47.n1 9.3005
R242 a_193_47.n0 a_193_47.n2 12.5072
R243 a_193_47.n2 a_193_47.n3 17.864
R244 a_193_47.n3 a_193_47.t4 348.661
R245 a_193_47.n3 a_193_47.t2 271.262
R246 a_193_47.n1 a_193_47.t5 347.389
R247 a_193_47.n1 a_193_47.t3 283.928
R248 a_193_47.n0 a_193_47.t0 429.714
R249 a_299_47.t1 a_299_47.n1 345.021
R250 a_299_47.n1 a_299_47.n0 29.1726
R251 a_299_47.n0 a_299_47.t3 433.969
R252 a_299_47.n0 a_299_47.t2 380.75
R253 a_299_47.n1 a_299_47.t0 635.824
R254 a_27_47.t1 a_27_47.n1 290.872
R255 a_27_47.n1 a_27_47.n0 152
R256 a_27_47.n1 a_27_47.n2 35.3396
R257 a_27_47.n2 a_27_47.t0 390.067
R258 a_27_47.n2 a_27_47.n4 13.2751
R259 a_27_47.n4 a_27_47.n5 193.425
R260 a_27_47.n5 a_27_47.t4 254.389
R261 a_27_47.n5 a_27_47.t2 448.26
R262 a_27_47.n4 a_27_47.n3 167.611
R263 a_27_47.n3 a_27_47.t3 501.817
R264 a_27_47.n3 a_27_47.t6 148.35
R265 a_27_47.n0 a_27_47.t5 227.826
R266 a_27_47.n0 a_27_47.t7 263.173
C0 CLK VGND 0.00713879f
C1 CLK VNB 0.0599259f
C2 CLK VPB 0.0259243f
C3 CLK VPWR 0.00717204f
C4 CLK a_193_47.n2 0.00228f
C5 CLK a_27_47.n4 0.21754f
C6 CLK.n0 VGND 0.00639935f
C7 CLK.n0 VNB 0.0537188f
C8 CLK.n0 VPB 0.0232391f
C9 CLK.n0 VPWR 0.00642916f
C10 CLK.t0 VGND 0.0023107f
C11 CLK.t0 VNB 0.019397f
C12 CLK.t0 VPB 0.00839125f
C13 CLK.t0 VPWR 0.00232147f
C14 CLK.t1 VGND 0.00347116f
C15 CLK.t1 VNB 0.0291383f
C16 CLK.t1 VPB 0.0126054f
C17 CLK.t1 VPWR 0.00348733f
C18 D SCD 0.00528f
C19 D SCE 0.10424f
C20 D VGND 0.00223009f
C21 D VNB 0.0160586f
C22 D VPB 0.0127833f
C23 D VPWR 0.00198836f
C24 D a_193_47.n2 0.0097f
C25 D a_27_47.n4 0.01166f
C26 D a_299_47.n0 0.1827f
C27 D a_556_369.n0 0.00694f
C28 D.n0 VGND 0.0037616f
C29 D.n0 VNB 0.0270867f
C30 D.n0 VPB 0.0215622f
C31 D.n0 VPWR 0.00335386f
C32 D.t0 VGND 0.00186378f
C33 D.t0 VNB 0.0134208f
C34 D.t0 VPB 0.0106835f
C35 D.t0 VPWR 0.00166175f
C36 D.t1 VGND 0.00155453f
C37 D.t1 VNB 0.0111939f
C38 D.t1 VPB 0.00891088f
C39 D.t1 VPWR 0.00138603f
C40 Q VGND 0.0212895f
C41 Q VNB 0.0245164f
C42 Q VPB 0.00343298f
C43 Q VPWR 0.0296348f
C44 Q a_1349_413.n3 0.00173f
C45 Q a_1520_315.n0 0.07722f
C46 Q.n0 VGND 0.0141453f
C47 Q.n0 VNB 0.0162893f
C48 Q.n0 VPB 0.00228095f
C49 Q.n0 VPWR 0.0196901f
C50 Q.n1 VGND 0.0108355f
C51 Q.n1 VNB 0.0124778f
C52 Q.n1 VPB 0.00174724f
C53 Q.n1 VPWR 0.0150829f
C54 Q.n2 VGND 0.0102361f
C55 Q.n2 VNB 0.0117876f
C56 Q.n2 VPB 0.00165058f
C57 Q.n2 VPWR 0.0142485f
C58 Q.n3 VGND 0.00429204f
C59 Q.n3 VNB 0.00494259f
C60 Q.n3 VPB 0.000692099f
C61 Q.n3 VPWR 0.00597447f
C62 Q.t0 VGND 0.00966981f
C63 Q.t0 VNB 0.0111355f
C64 Q.t0 VPB 0.00155927f
C65 Q.t0 VPWR 0.0134603f
C66 Q.t1 VGND 0.00494181f
C67 Q.t1 VNB 0.00569084f
C68 Q.t1 VPB 0.000796875f
C69 Q.t1 VPWR 0.00687895f
C70 SCD SCE 0.04331f
C71 SCD VGND 0.00453563f
C72 SCD VNB 0.0386958f
C73 SCD VPB 0.0286048f
C74 SCD VPWR 0.00541459f
C75 SCD a_193_47.n2 0.02447f
C76 SCD a_27_47.n4 0.03715f
C77 SCD a_299_47.n0 0.07029f
C78 SCD a_556_369.n0 0.15563f
C79 SCD.n0 VGND 0.00334837f
C80 SCD.n0 VNB 0.0285667f
C81 SCD.n0 VPB 0.0211171f
C82 SCD.n0 VPWR 0.00399725f
C83 SCD.t0 VGND 0.00128931f
C84 SCD.t0 VNB 0.0109998f
C85 SCD.t0 VPB 0.00813127f
C86 SCD.t0 VPWR 0.00153917f
C87 SCD.t1 VGND 0.00145669f
C88 SCD.t1 VNB 0.0124278f
C89 SCD.t1 VPB 0.00918689f
C90 SCD.t1 VPWR 0.00173899f
C91 SCE VGND 0.0043359f
C92 SCE VNB 0.00665854f
C93 SCE VPB 0.00422298f
C94 SCE VPWR 0.00100624f
C95 SCE a_193_47.n2 0.06808f
C96 SCE a_27_47.n4 0.04201f
C97 SCE a_299_47.n0 0.35405f
C98 SCE a_483_47.t1 0.00527f
C99 SCE a_556_369.n0 0.09261f
C100 SCE.n0 VGND 0.012708f
C101 SCE.n0 VNB 0.0195154f
C102 SCE.n0 VPB 0.0123771f
C103 SCE.n0 VPWR 0.00294919f
C104 SCE.n1 VGND 0.0165628f
C105 SCE.n1 VNB 0.0254351f
C106 SCE.n1 VPB 0.0161315f
C107 SCE.n1 VPWR 0.00384378f
C108 SCE.n2 VGND 0.0427687f
C109 SCE.n2 VNB 0.0656789f
C110 SCE.n2 VPB 0.0416549f
C111 SCE.n2 VPWR 0.00992545f
C112 SCE.t0 VGND 0.0117668f
C113 SCE.t0 VNB 0.0180701f
C114 SCE.t0 VPB 0.0114604f
C115 SCE.t0 VPWR 0.00273076f
C116 SCE.t1 VGND 0.0086491f
C117 SCE.t1 VNB 0.0132822f
C118 SCE.t1 VPB 0.00842385f
C119 SCE.t1 VPWR 0.00200722f
C120 SCE.t2 VGND 0.00858525f
C121 SCE.t2 VNB 0.0131842f
C122 SCE.t2 VPB 0.00836166f
C123 SCE.t2 VPWR 0.0019924f
C124 SCE.t3 VGND 0.00674334f
C125 SCE.t3 VNB 0.0103556f
C126 SCE.t3 VPB 0.00656772f
C127 SCE.t3 VPWR 0.00156495f
C128 VGND VNB 1.05298f
C129 VGND VPB 0.01228f
C130 VGND VPWR 0.07057f
C131 VGND a_1030_47.t0 0.00244346f
C132 VGND a_1030_47.t1 0.00214654f
C133 VGND a_1092_183.n0 0.00945571f
C134 VGND a_1092_183.n1 0.0128432f
C135 VGND a_1092_183.n2 0.051231f
C136 VGND a_1092_183.n3 0.0197963f
C137 VGND a_1092_183.t0 0.00308334f
C138 VGND a_1092_183.t1 0.00359723f
C139 VGND a_1092_183.t2 0.00524286f
C140 VGND a_1092_183.t3 0.00629346f
C141 VGND a_1092_183.t4 0.00398153f
C142 VGND a_1092_183.t5 0.0103154f
C143 VGND a_1349_413.n0 0.00738221f
C144 VGND a_1349_413.n1 0.0234805f
C145 VGND a_1349_413.n2 0.00660328f
C146 VGND a_1349_413.n3 0.063557f
C147 VGND a_1349_413.t0 0.00229593f
C148 VGND a_1349_413.t1 0.00211371f
C149 VGND a_1349_413.t2 0.00320702f
C150 VGND a_1349_413.t3 0.00229593f
C151 VGND a_1349_413.t4 0.00501096f
C152 VGND a_1349_413.t5 0.00850344f
C153 VGND a_1478_47.t0 0.00455526f
C154 VGND a_1478_47.t1 0.00405474f
C155 VGND a_1520_315.n0 0.0368986f
C156 VGND a_1520_315.n1 0.0186749f
C157 VGND a_1520_315.n2 0.0358516f
C158 VGND a_1520_315.n3 0.0139243f
C159 VGND a_1520_315.t0 0.0159523f
C160 VGND a_1520_315.t1 0.0121433f
C161 VGND a_1520_315.t2 0.00533893f
C162 VGND a_1520_315.t3 0.00776622f
C163 VGND a_1520_315.t4 0.00852002f
C164 VGND a_1520_315.t5 0.00365984f
C165 VGND a_193_47.n0 0.0738227f
C166 VGND a_193_47.n1 0.0561351f
C167 VGND a_193_47.n2 0.120177f
C168 VGND a_193_47.n3 0.0648767f
C169 VGND a_193_47.t0 0.026557f
C170 VGND a_193_47.t1 0.0147223f
C171 VGND a_193_47.t2 0.0147043f
C172 VGND a_193_47.t3 0.014089f
C173 VGND a_193_47.t4 0.0194528f
C174 VGND a_193_47.t5 0.0192436f
C175 VGND a_27_47.n0 0.00736226f
C176 VGND a_27_47.n1 0.011377f
C177 VGND a_27_47.n2 0.0139612f
C178 VGND a_27_47.n3 0.00886483f
C179 VGND a_27_47.n4 0.0413099f
C180 VGND a_27_47.n5 0.00958685f
C181 VGND a_27_47.t0 0.00588051f
C182 VGND a_27_47.t1 0.00482464f
C183 VGND a_27_47.t2 0.00440837f
C184 VGND a_27_47.t3 0.00497199f
C185 VGND a_27_47.t4 0.0027399f
C186 VGND a_27_47.t5 0.00250153f
C187 VGND a_27_47.t6 0.0018607f
C188 VGND a_27_47.t7 0.00342032f
C189 VGND a_299_47.n0 0.025337f
C190 VGND a_299_47.n1 0.021484f
C191 VGND a_299_47.t0 0.00704266f
C192 VGND a_299_47.t1 0.00755223f
C193 VGND a_299_47.t2 0.00562345f
C194 VGND a_299_47.t3 0.00776064f
C195 VGND a_483_47.t0 0.00129f
C196 VGND a_483_47.t1 0.00129f
C197 VGND a_556_369.n0 0.0620684f
C198 VGND a_556_369.n1 0.0144194f
C199 VGND a_556_369.n2 0.0563674f
C200 VGND a_556_369.n3 0.0166844f
C201 VGND a_556_369.t0 0.0143954f
C202 VGND a_556_369.t1 0.010875f
C203 VGND a_556_369.t2 0.00523558f
C204 VGND a_556_369.t3 0.00523558f
C205 VGND a_556_369.t4 0.00483564f
C206 VGND a_556_369.t5 0.0035631f
C207 VGND a_657_47.t0 0.000665f
C208 VGND a_657_47.t1 0.000665f
C209 VGND a_933_413.n0 0.00867075f
C210 VGND a_933_413.n1 0.0155001f
C211 VGND a_933_413.n2 0.00628266f
C212 VGND a_933_413.n3 0.043011f
C213 VGND a_933_413.t0 0.00233245f
C214 VGND a_933_413.t1 0.00225956f
C215 VGND a_933_413.t2 0.00243658f
C216 VGND a_933_413.t3 0.00168686f
C217 VGND a_933_413.t4 0.00639477f
C218 VGND a_933_413.t5 0.00586527f
C219 VNB VPB 1.9337f
C220 VNB VPWR 0.83265f
C221 VNB a_1092_183.n0 0.00842553f
C222 VNB a_1092_183.n1 0.0114439f
C223 VNB a_1092_183.n2 0.0456495f
C224 VNB a_1092_183.n3 0.0176395f
C225 VNB a_1092_183.t0 0.00274741f
C226 VNB a_1092_183.t1 0.00320532f
C227 VNB a_1092_183.t2 0.00467166f
C228 VNB a_1092_183.t3 0.0056078f
C229 VNB a_1092_183.t4 0.00354775f
C230 VNB a_1092_183.t5 0.00919153f
C231 VNB a_1349_413.n0 0.00723273f
C232 VNB a_1349_413.n1 0.0230051f
C233 VNB a_1349_413.n2 0.00646957f
C234 VNB a_1349_413.n3 0.06227f
C235 VNB a_1349_413.t0 0.00224944f
C236 VNB a_1349_413.t1 0.00207091f
C237 VNB a_1349_413.t2 0.00314208f
C238 VNB a_1349_413.t3 0.00224944f
C239 VNB a_1349_413.t4 0.0049095f
C240 VNB a_1349_413.t5 0.00833125f
C241 VNB a_1520_315.n0 0.0435516f
C242 VNB a_1520_315.n1 0.0220421f
C243 VNB a_1520_315.n2 0.0423159f
C244 VNB a_1520_315.n3 0.0164349f
C245 VNB a_1520_315.t0 0.0188286f
C246 VNB a_1520_315.t1 0.0143328f
C247 VNB a_1520_315.t2 0.00630157f
C248 VNB a_1520_315.t3 0.00916651f
C249 VNB a_1520_315.t4 0.0100562f
C250 VNB a_1520_315.t5 0.00431973f
C251 VNB a_193_47.n0 0.0367319f
C252 VNB a_193_47.n1 0.0279311f
C253 VNB a_193_47.n2 0.0597962f
C254 VNB a_193_47.n3 0.0322807f
C255 VNB a_193_47.t0 0.013214f
C256 VNB a_193_47.t1 0.00732536f
C257 VNB a_193_47.t2 0.00731641f
C258 VNB a_193_47.t3 0.00701024f
C259 VNB a_193_47.t4 0.00967911f
C260 VNB a_193_47.t5 0.00957503f
C261 VNB a_27_47.n0 0.0226377f
C262 VNB a_27_47.n1 0.0349824f
C263 VNB a_27_47.n2 0.0429284f
C264 VNB a_27_47.n3 0.0272579f
C265 VNB a_27_47.n4 0.127021f
C266 VNB a_27_47.n5 0.029478f
C267 VNB a_27_47.t0 0.0180816f
C268 VNB a_27_47.t1 0.014835f
C269 VNB a_27_47.t2 0.013555f
C270 VNB a_27_47.t3 0.015288f
C271 VNB a_27_47.t4 0.00842473f
C272 VNB a_27_47.t5 0.00769179f
C273 VNB a_27_47.t6 0.00572136f
C274 VNB a_27_47.t7 0.0105169f
C275 VNB a_299_47.n0 0.0337985f
C276 VNB a_299_47.n1 0.0286588f
C277 VNB a_299_47.t0 0.0093946f
C278 VNB a_299_47.t1 0.0100743f
C279 VNB a_299_47.t2 0.00750144f
C280 VNB a_299_47.t3 0.0103524f
C281 VNB a_556_369.n0 0.0109056f
C282 VNB a_556_369.n1 0.00253353f
C283 VNB a_556_369.n2 0.00990387f
C284 VNB a_556_369.n3 0.00293149f
C285 VNB a_556_369.t0 0.00252931f
C286 VNB a_556_369.t1 0.00191076f
C287 VNB a_556_369.t2 0.000919902f
C288 VNB a_556_369.t3 0.000919902f
C289 VNB a_556_369.t4 0.000849632f
C290 VNB a_556_369.t5 0.000626045f
C291 VNB a_933_413.n0 0.0091344f
C292 VNB a_933_413.n1 0.0163289f
C293 VNB a_933_413.n2 0.00661861f
C294 VNB a_933_413.n3 0.045311f
C295 VNB a_933_413.t0 0.00245717f
C296 VNB a_933_413.t1 0.00238039f
C297 VNB a_933_413.t2 0.00256687f
C298 VNB a_933_413.t3 0.00177706f
C299 VNB a_933_413.t4 0.00673672f
C300 VNB a_933_413.t5 0.0061789f
C301 VPB VPWR 0.24348f
C302 VPB a_1092_183.n0 0.00575653f
C303 VPB a_1092_183.n1 0.00781879f
C304 VPB a_1092_183.n2 0.0311889f
C305 VPB a_1092_183.n3 0.0120518f
C306 VPB a_1092_183.t0 0.0018771f
C307 VPB a_1092_183.t1 0.00218995f
C308 VPB a_1092_183.t2 0.0031918f
C309 VPB a_1092_183.t3 0.00383139f
C310 VPB a_1092_183.t4 0.00242391f
C311 VPB a_1092_183.t5 0.00627988f
C312 VPB a_1349_413.n0 0.00443882f
C313 VPB a_1349_413.n1 0.0141185f
C314 VPB a_1349_413.n2 0.00397046f
C315 VPB a_1349_413.n3 0.0382159f
C316 VPB a_1349_413.t0 0.00138051f
C317 VPB a_1349_413.t1 0.00127094f
C318 VPB a_1349_413.t2 0.00192833f
C319 VPB a_1349_413.t3 0.00138051f
C320 VPB a_1349_413.t4 0.00301302f
C321 VPB a_1349_413.t5 0.005113f
C322 VPB a_1520_315.n0 0.0366452f
C323 VPB a_1520_315.n1 0.0185467f
C324 VPB a_1520_315.n2 0.0356055f
C325 VPB a_1520_315.n3 0.0138286f
C326 VPB a_1520_315.t0 0.0158428f
C327 VPB a_1520_315.t1 0.0120599f
C328 VPB a_1520_315.t2 0.00530227f
C329 VPB a_1520_315.t3 0.00771288f
C330 VPB a_1520_315.t4 0.00846151f
C331 VPB a_1520_315.t5 0.0036347f
C332 VPB a_193_47.n0 0.0281473f
C333 VPB a_193_47.n1 0.0214034f
C334 VPB a_193_47.n2 0.0458212f
C335 VPB a_193_47.n3 0.0247364f
C336 VPB a_193_47.t0 0.0101257f
C337 VPB a_193_47.t1 0.00561335f
C338 VPB a_193_47.t2 0.0056065f
C339 VPB a_193_47.t3 0.00537188f
C340 VPB a_193_47.t4 0.00741701f
C341 VPB a_193_47.t5 0.00733725f
C342 VPB a_27_47.n0 0.0176313f
C343 VPB a_27_47.n1 0.0272458f
C344 VPB a_27_47.n2 0.0334345f
C345 VPB a_27_47.n3 0.0212296f
C346 VPB a_27_47.n4 0.0989297f
C347 VPB a_27_47.n5 0.0229587f
C348 VPB a_27_47.t0 0.0140827f
C349 VPB a_27_47.t1 0.0115541f
C350 VPB a_27_47.t2 0.0105572f
C351 VPB a_27_47.t3 0.011907f
C352 VPB a_27_47.t4 0.00656154f
C353 VPB a_27_47.t5 0.0059907f
C354 VPB a_27_47.t6 0.00445604f
C355 VPB a_27_47.t7 0.00819103f
C356 VPB a_299_47.n0 0.0315019f
C357 VPB a_299_47.n1 0.0267114f
C358 VPB a_299_47.t0 0.00875625f
C359 VPB a_299_47.t1 0.0093898f
C360 VPB a_299_47.t2 0.00699172f
C361 VPB a_299_47.t3 0.00964892f
C362 VPB a_556_369.n0 0.0107293f
C363 VPB a_556_369.n1 0.00249258f
C364 VPB a_556_369.n2 0.0097438f
C365 VPB a_556_369.n3 0.00288411f
C366 VPB a_556_369.t0 0.00248843f
C367 VPB a_556_369.t1 0.00187988f
C368 VPB a_556_369.t2 0.000905034f
C369 VPB a_556_369.t3 0.000905034f
C370 VPB a_556_369.t4 0.0008359f
C371 VPB a_556_369.t5 0.000615927f
C372 VPB a_933_413.n0 0.00732111f
C373 VPB a_933_413.n1 0.0130874f
C374 VPB a_933_413.n2 0.00530473f
C375 VPB a_933_413.n3 0.0363162f
C376 VPB a_933_413.t0 0.0019694f
C377 VPB a_933_413.t1 0.00190785f
C378 VPB a_933_413.t2 0.00205731f
C379 VPB a_933_413.t3 0.00142429f
C380 VPB a_933_413.t4 0.0053994f
C381 VPB a_933_413.t5 0.00495231f
C382 VPWR a_1026_413.t0 0.001875f
C383 VPWR a_1026_413.t1 0.001875f
C384 VPWR a_1092_183.n0 0.00772296f
C385 VPWR a_1092_183.n1 0.0104897f
C386 VPWR a_1092_183.n2 0.041843f
C387 VPWR a_1092_183.n3 0.0161686f
C388 VPWR a_1092_183.t0 0.00251832f
C389 VPWR a_1092_183.t1 0.00293804f
C390 VPWR a_1092_183.t2 0.00428212f
C391 VPWR a_1092_183.t3 0.0051402f
C392 VPWR a_1092_183.t4 0.00325192f
C393 VPWR a_1092_183.t5 0.00842509f
C394 VPWR a_1349_413.n0 0.0069658f
C395 VPWR a_1349_413.n1 0.022156f
C396 VPWR a_1349_413.n2 0.0062308f
C397 VPWR a_1349_413.n3 0.0599718f
C398 VPWR a_1349_413.t0 0.00216642f
C399 VPWR a_1349_413.t1 0.00199448f
C400 VPWR a_1349_413.t2 0.00302611f
C401 VPWR a_1349_413.t3 0.00216642f
C402 VPWR a_1349_413.t4 0.0047283f
C403 VPWR a_1349_413.t5 0.00802378f
C404 VPWR a_1433_413.t0 0.002685f
C405 VPWR a_1433_413.t1 0.002685f
C406 VPWR a_1520_315.n0 0.0532545f
C407 VPWR a_1520_315.n1 0.026953f
C408 VPWR a_1520_315.n2 0.0517436f
C409 VPWR a_1520_315.n3 0.0200965f
C410 VPWR a_1520_315.t0 0.0230235f
C411 VPWR a_1520_315.t1 0.017526f
C412 VPWR a_1520_315.t2 0.00770551f
C413 VPWR a_1520_315.t3 0.0112087f
C414 VPWR a_1520_315.t4 0.0122967f
C415 VPWR a_1520_315.t5 0.00528213f
C416 VPWR a_193_47.n0 0.0151694f
C417 VPWR a_193_47.n1 0.0115349f
C418 VPWR a_193_47.n2 0.0246943f
C419 VPWR a_193_47.n3 0.0133311f
C420 VPWR a_193_47.t0 0.00545705f
C421 VPWR a_193_47.t1 0.00302519f
C422 VPWR a_193_47.t2 0.0030215f
C423 VPWR a_193_47.t3 0.00289506f
C424 VPWR a_193_47.t4 0.00399723f
C425 VPWR a_193_47.t5 0.00395425f
C426 VPWR a_27_47.n0 0.0308076f
C427 VPWR a_27_47.n1 0.0476073f
C428 VPWR a_27_47.n2 0.0584211f
C429 VPWR a_27_47.n3 0.0370951f
C430 VPWR a_27_47.n4 0.172863f
C431 VPWR a_27_47.n5 0.0401164f
C432 VPWR a_27_47.t0 0.0246072f
C433 VPWR a_27_47.t1 0.0201888f
C434 VPWR a_27_47.t2 0.018447f
C435 VPWR a_27_47.t3 0.0208054f
C436 VPWR a_27_47.t4 0.0114652f
C437 VPWR a_27_47.t5 0.0104677f
C438 VPWR a_27_47.t6 0.00778617f
C439 VPWR a_27_47.t7 0.0143124f
C440 VPWR a_299_47.n0 0.0428629f
C441 VPWR a_299_47.n1 0.0363448f
C442 VPWR a_299_47.t0 0.0119141f
C443 VPWR a_299_47.t1 0.0127762f
C444 VPWR a_299_47.t2 0.00951325f
C445 VPWR a_299_47.t3 0.0131288f
C446 VPWR a_467_369.t0 0.00384f
C447 VPWR a_467_369.t1 0.00384f
C448 VPWR a_556_369.n0 0.0645809f
C449 VPWR a_556_369.n1 0.0150031f
C450 VPWR a_556_369.n2 0.0586491f
C451 VPWR a_556_369.n3 0.0173598f
C452 VPWR a_556_369.t0 0.0149782f
C453 VPWR a_556_369.t1 0.0113152f
C454 VPWR a_556_369.t2 0.00544751f
C455 VPWR a_556_369.t3 0.00544751f
C456 VPWR a_556_369.t4 0.00503138f
C457 VPWR a_556_369.t5 0.00370733f
C458 VPWR a_640_369.t0 0.00146f
C459 VPWR a_640_369.t1 0.00146f
C460 VPWR a_933_413.n0 0.0163141f
C461 VPWR a_933_413.n1 0.0291635f
C462 VPWR a_933_413.n2 0.0118209f
C463 VPWR a_933_413.n3 0.0809258f
C464 VPWR a_933_413.t0 0.00438854f
C465 VPWR a_933_413.t1 0.00425139f
C466 VPWR a_933_413.t2 0.00458445f
C467 VPWR a_933_413.t3 0.00317384f
C468 VPWR a_933_413.t4 0.0120318f
C469 VPWR a_933_413.t5 0.0110356f
C470 a_1026_413.t1 a_27_47.n4 0.00242f
C471 a_1026_413.t1 a_556_369.n0 0.00109f
C472 a_1026_413.t1 a_933_413.n3 0.00701f
C473 a_1030_47.t0 a_193_47.n2 0.00113f
C474 a_1030_47.t0 a_933_413.n3 0.00637f
C475 a_1092_183.n2 a_1349_413.n3 0.03641f
C476 a_1092_183.n2 a_1433_413.t1 0.00133f
C477 a_1092_183.n2 a_193_47.n2 0.13214f
C478 a_1092_183.n2 a_27_47.n4 0.16856f
C479 a_1092_183.n2 a_933_413.n3 0.24864f
C480 a_1349_413.n3 a_1433_413.t1 0.00895f
C481 a_1349_413.n3 a_1478_47.t0 0.00586f
C482 a_1349_413.n3 a_1520_315.n0 0.29066f
C483 a_1349_413.n3 a_193_47.n2 0.15758f
C484 a_1349_413.n3 a_27_47.n4 0.03737f
C485 a_1520_315.n0 a_193_47.n2 0.03006f
C486 a_1520_315.n0 a_27_47.n4 0.04872f
C487 a_193_47.n2 a_27_47.n4 0.8109f
C488 a_193_47.n2 a_299_47.n0 0.20547f
C489 a_193_47.n2 a_556_369.n0 0.15627f
C490 a_193_47.n2 a_933_413.n3 0.15678f
C491 a_27_47.n4 a_299_47.n0 0.08739f
C492 a_27_47.n4 a_467_369.t1 0.00223f
C493 a_27_47.n4 a_556_369.n0 0.06314f
C494 a_27_47.n4 a_640_369.t1 0.00198f
C495 a_27_47.n4 a_933_413.n3 0.17932f
C496 a_299_47.n0 a_467_369.t1 0.00836f
C497 a_299_47.n0 a_556_369.n0 0.08622f
C498 a_299_47.n0 a_640_369.t1 0.00233f
C499 a_467_369.t1 a_556_369.n0 0.00226f
C500 a_556_369.n0 a_640_369.t1 0.01124f
C501 a_556_369.n0 a_657_47.t1 0.00552f
C502 a_556_369.n0 a_933_413.n3 0.0347f
.ends
