* sky130_fd_sc_hd__edfxtp_1 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
X0 a_381_369.t1 D.t1 a_299_47.t4 VPB.t13 sky130_fd_pr__pfet_01v8_hvt ad=0.0672 pd=0.85 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X1 VGND.t7 a_1591_413.t5 a_791_264.t1 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.10025 pd=0.985 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X2 VPWR.t1 DE.t3 a_423_343.t0 VPB.t14 sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X3 VPWR.t0 CLK.t1 a_27_47.t0 VPB.t16 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X4 a_1591_413.t0 a_193_47.t2 a_1514_47.t1 VNB.t4 sky130_fd_pr__special_nfet_01v8 ad=0.0684 pd=0.74 as=0.0678 ps=0.755 w=0.36 l=0.15 nrd=0 nrs=0
X5 a_986_413.t3 a_193_47.t5 a_299_47.t2 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.06405 pd=0.725 as=0.15985 ps=1.265 w=0.42 l=0.15 nrd=0 nrs=0
X6 Q.t1 a_1591_413.t6 VPWR.t9 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.154 ps=1.335 w=1 l=0.15 nrd=0 nrs=0
X7 VGND.t0 DE.t0 a_423_343.t1 VNB.t15 sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X8 a_1500_413.t0 a_1150_159.t4 VPWR.t6 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.06405 pd=0.725 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X9 a_1101_47.t1 a_193_47.t3 a_986_413.t0 VNB.t5 sky130_fd_pr__special_nfet_01v8 ad=0.0759 pd=0.8 as=0.0522 ps=0.65 w=0.36 l=0.15 nrd=0 nrs=0
X10 a_1514_47.t0 a_1150_159.t2 VGND.t5 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.0678 pd=0.755 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X11 a_1675_413.t1 a_193_47.t4 a_1591_413.t2 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.0882 pd=0.84 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X12 a_193_47.t1 a_27_47.t5 VGND.t10 VNB.t12 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X13 a_1591_413.t3 a_27_47.t4 a_1500_413.t1 VPB.t12 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.06405 ps=0.725 w=0.42 l=0.15 nrd=0 nrs=0
X14 a_729_47.t1 a_423_343.t2 VGND.t9 VNB.t11 sky130_fd_pr__nfet_01v8 ad=0.0756 pd=0.78 as=0.0609 ps=0.71 w=0.42 l=0.15 nrd=0 nrs=0
X15 a_729_369.t1 DE.t2 VPWR.t3 VPB.t15 sky130_fd_pr__pfet_01v8_hvt ad=0.1152 pd=1 as=0.0928 ps=0.93 w=0.64 l=0.15 nrd=0 nrs=0
X16 a_1077_413.t1 a_27_47.t6 a_986_413.t1 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.07665 pd=0.785 as=0.06405 ps=0.725 w=0.42 l=0.15 nrd=0 nrs=0
X17 VPWR.t2 a_791_264.t3 a_1675_413.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0882 ps=0.84 w=0.42 l=0.15 nrd=0 nrs=0
X18 Q.t0 a_1591_413.t4 VGND.t8 VNB.t10 sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10025 ps=0.985 w=0.65 l=0.15 nrd=0 nrs=0
X19 a_299_47.t0 a_791_264.t4 a_729_47.t0 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.1446 pd=1.18 as=0.0756 ps=0.78 w=0.42 l=0.15 nrd=0 nrs=0
X20 VPWR.t4 a_1591_413.t7 a_791_264.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.154 pd=1.335 as=0.1728 ps=1.82 w=0.64 l=0.15 nrd=0 nrs=0
X21 VGND.t2 a_791_264.t2 a_1717_47.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15 nrd=0 nrs=0
X22 a_193_47.t0 a_27_47.t7 VPWR.t8 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0
X23 VPWR.t7 a_1150_159.t5 a_1077_413.t0 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.17887 pd=1.26 as=0.07665 ps=0.785 w=0.42 l=0.15 nrd=0 nrs=0
X24 a_1717_47.t1 a_27_47.t2 a_1591_413.t1 VNB.t8 sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0684 ps=0.74 w=0.36 l=0.15 nrd=0 nrs=0
X25 a_1150_159.t0 a_986_413.t5 VPWR.t5 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.195 pd=2.02 as=0.17887 ps=1.26 w=0.75 l=0.15 nrd=0 nrs=0
X26 a_986_413.t2 a_27_47.t3 a_299_47.t1 VNB.t9 sky130_fd_pr__special_nfet_01v8 ad=0.0522 pd=0.65 as=0.1446 ps=1.18 w=0.36 l=0.15 nrd=0 nrs=0
X27 a_299_47.t3 a_791_264.t5 a_729_369.t0 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.15985 pd=1.265 as=0.1152 ps=1 w=0.64 l=0.15 nrd=0 nrs=0
X28 a_381_47.t0 D.t0 a_299_47.t5 VNB.t13 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X29 VGND.t6 a_1150_159.t3 a_1101_47.t0 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.0759 ps=0.8 w=0.42 l=0.15 nrd=0 nrs=0
X30 VPWR.t10 a_423_343.t3 a_381_369.t0 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0672 ps=0.85 w=0.64 l=0.15 nrd=0 nrs=0
X31 VGND.t1 CLK.t0 a_27_47.t1 VNB.t16 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X32 VGND.t3 DE.t1 a_381_47.t1 VNB.t14 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0441 ps=0.63 w=0.42 l=0.15 nrd=0 nrs=0
X33 a_1150_159.t1 a_986_413.t4 VGND.t4 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.1664 pd=1.8 as=0.12095 ps=1.085 w=0.64 l=0.15 nrd=0 nrs=0
R0 Q Q.t1 251.107
R1 Q Q.t0 146.542
R2 VGND.n8 VGND.t5 244.518
R3 VGND.n11 VGND.t2 241.857
R4 VGND.n36 VGND.t3 238.311
R5 VGND.n34 VGND.n4 202.262
R6 VGND.n43 VGND.n42 199.739
R7 VGND.n24 VGND.n23 198.611
R8 VGND.n13 VGND.n12 124.519
R9 VGND.n23 VGND.t4 74.8666
R10 VGND.n12 VGND.t7 57.8184
R11 VGND.n4 VGND.t9 41.4291
R12 VGND.n4 VGND.t0 41.4291
R13 VGND.n23 VGND.t6 40.0005
R14 VGND.n42 VGND.t10 38.5719
R15 VGND.n42 VGND.t1 38.5719
R16 VGND.n16 VGND.n10 34.6358
R17 VGND.n17 VGND.n16 34.6358
R18 VGND.n18 VGND.n17 34.6358
R19 VGND.n22 VGND.n21 34.6358
R20 VGND.n28 VGND.n6 34.6358
R21 VGND.n29 VGND.n28 34.6358
R22 VGND.n30 VGND.n29 34.6358
R23 VGND.n30 VGND.n3 34.6358
R24 VGND.n40 VGND.n1 34.6358
R25 VGND.n41 VGND.n40 34.6358
R26 VGND.n36 VGND.n35 32.0005
R27 VGND.n34 VGND.n3 29.7417
R28 VGND.n24 VGND.n22 24.8476
R29 VGND.n12 VGND.t8 24.7498
R30 VGND.n43 VGND.n41 22.9652
R31 VGND.n24 VGND.n6 14.6829
R32 VGND.n35 VGND.n34 14.6829
R33 VGND.n36 VGND.n1 12.424
R34 VGND.n13 VGND.n11 11.8579
R35 VGND.n18 VGND.n8 11.2946
R36 VGND.n41 VGND.n0 9.3005
R37 VGND.n40 VGND.n39 9.3005
R38 VGND.n38 VGND.n1 9.3005
R39 VGND.n37 VGND.n36 9.3005
R40 VGND.n35 VGND.n2 9.3005
R41 VGND.n34 VGND.n33 9.3005
R42 VGND.n32 VGND.n3 9.3005
R43 VGND.n31 VGND.n30 9.3005
R44 VGND.n29 VGND.n5 9.3005
R45 VGND.n28 VGND.n27 9.3005
R46 VGND.n26 VGND.n6 9.3005
R47 VGND.n25 VGND.n24 9.3005
R48 VGND.n22 VGND.n7 9.3005
R49 VGND.n21 VGND.n20 9.3005
R50 VGND.n19 VGND.n18 9.3005
R51 VGND.n17 VGND.n9 9.3005
R52 VGND.n16 VGND.n15 9.3005
R53 VGND.n14 VGND.n10 9.3005
R54 VGND.n44 VGND.n43 7.12063
R55 VGND.n11 VGND.n10 6.02403
R56 VGND.n21 VGND.n8 2.63579
R57 VGND.n14 VGND.n13 0.754043
R58 VGND.n44 VGND.n0 0.148519
R59 VGND.n15 VGND.n14 0.120292
R60 VGND.n15 VGND.n9 0.120292
R61 VGND.n19 VGND.n9 0.120292
R62 VGND.n20 VGND.n19 0.120292
R63 VGND.n20 VGND.n7 0.120292
R64 VGND.n25 VGND.n7 0.120292
R65 VGND.n26 VGND.n25 0.120292
R66 VGND.n27 VGND.n26 0.120292
R67 VGND.n27 VGND.n5 0.120292
R68 VGND.n31 VGND.n5 0.120292
R69 VGND.n32 VGND.n31 0.120292
R70 VGND.n33 VGND.n32 0.120292
R71 VGND.n33 VGND.n2 0.120292
R72 VGND.n37 VGND.n2 0.120292
R73 VGND.n38 VGND.n37 0.120292
R74 VGND.n39 VGND.n38 0.120292
R75 VGND.n39 VGND.n0 0.120292
R76 VGND VGND.n44 0.114842
R77 VPWR.n15 VPWR.t2 671.345
R78 VPWR.n22 VPWR.t6 667.963
R79 VPWR.n42 VPWR.n1 604.394
R80 VPWR.n36 VPWR.t10 374.937
R81 VPWR.n34 VPWR.n5 323.079
R82 VPWR.n9 VPWR.n8 317.757
R83 VPWR.n14 VPWR.n13 246.773
R84 VPWR.n8 VPWR.t7 106.1
R85 VPWR.n13 VPWR.t4 61.9802
R86 VPWR.n5 VPWR.t3 44.6333
R87 VPWR.n5 VPWR.t1 44.6333
R88 VPWR.n8 VPWR.t5 43.3405
R89 VPWR.n1 VPWR.t8 41.5552
R90 VPWR.n1 VPWR.t0 41.5552
R91 VPWR.n40 VPWR.n2 34.6358
R92 VPWR.n41 VPWR.n40 34.6358
R93 VPWR.n28 VPWR.n27 34.6358
R94 VPWR.n29 VPWR.n28 34.6358
R95 VPWR.n29 VPWR.n6 34.6358
R96 VPWR.n33 VPWR.n6 34.6358
R97 VPWR.n17 VPWR.n16 34.6358
R98 VPWR.n17 VPWR.n11 34.6358
R99 VPWR.n21 VPWR.n11 34.6358
R100 VPWR.n34 VPWR.n33 33.8829
R101 VPWR.n36 VPWR.n35 32.0005
R102 VPWR.n13 VPWR.t9 30.1762
R103 VPWR.n23 VPWR.n22 30.1181
R104 VPWR.n27 VPWR.n9 28.2358
R105 VPWR.n23 VPWR.n9 23.3417
R106 VPWR.n42 VPWR.n41 22.9652
R107 VPWR.n15 VPWR.n14 21.2697
R108 VPWR.n35 VPWR.n34 20.7064
R109 VPWR.n22 VPWR.n21 17.3181
R110 VPWR.n36 VPWR.n2 12.424
R111 VPWR.n16 VPWR.n12 9.3005
R112 VPWR.n18 VPWR.n17 9.3005
R113 VPWR.n19 VPWR.n11 9.3005
R114 VPWR.n21 VPWR.n20 9.3005
R115 VPWR.n22 VPWR.n10 9.3005
R116 VPWR.n24 VPWR.n23 9.3005
R117 VPWR.n25 VPWR.n9 9.3005
R118 VPWR.n27 VPWR.n26 9.3005
R119 VPWR.n28 VPWR.n7 9.3005
R120 VPWR.n30 VPWR.n29 9.3005
R121 VPWR.n31 VPWR.n6 9.3005
R122 VPWR.n33 VPWR.n32 9.3005
R123 VPWR.n34 VPWR.n4 9.3005
R124 VPWR.n35 VPWR.n3 9.3005
R125 VPWR.n37 VPWR.n36 9.3005
R126 VPWR.n38 VPWR.n2 9.3005
R127 VPWR.n40 VPWR.n39 9.3005
R128 VPWR.n41 VPWR.n0 9.3005
R129 VPWR.n43 VPWR.n42 7.12063
R130 VPWR.n14 VPWR.n12 0.754043
R131 VPWR.n16 VPWR.n15 0.753441
R132 VPWR.n43 VPWR.n0 0.148519
R133 VPWR.n18 VPWR.n12 0.120292
R134 VPWR.n19 VPWR.n18 0.120292
R135 VPWR.n20 VPWR.n19 0.120292
R136 VPWR.n20 VPWR.n10 0.120292
R137 VPWR.n24 VPWR.n10 0.120292
R138 VPWR.n25 VPWR.n24 0.120292
R139 VPWR.n26 VPWR.n25 0.120292
R140 VPWR.n26 VPWR.n7 0.120292
R141 VPWR.n30 VPWR.n7 0.120292
R142 VPWR.n31 VPWR.n30 0.120292
R143 VPWR.n32 VPWR.n31 0.120292
R144 VPWR.n32 VPWR.n4 0.120292
R145 VPWR.n4 VPWR.n3 0.120292
R146 VPWR.n37 VPWR.n3 0.120292
R147 VPWR.n38 VPWR.n37 0.120292
R148 VPWR.n39 VPWR.n38 0.120292
R149 VPWR.n39 VPWR.n0 0.120292
R150 VPWR VPWR.n43 0.114842
R151 DE.n0 DE.t2 319.728
R152 DE.n2 DE.n1 238.69
R153 DE.n0 DE.t3 178.34
R154 DE DE.n2 158.893
R155 DE.n1 DE.n0 147.814
R156 DE.n2 DE.t1 130.387
R157 DE.n1 DE.t0 130.141
R158 D.n0 D.t0 220.367
R159 D.n0 D.t1 216.796
R160 D D.n0 71.33
R161 CLK.n0 CLK.t1 292.95
R162 CLK.n0 CLK.t0 209.403
R163 CLK CLK.n0 154.069
R164 VPB.t0 VPB.t1 624.456
R165 VPB.t2 VPB.t3 556.386
R166 VPB.t11 VPB.t14 556.386
R167 VPB.t5 VPB.t13 556.386
R168 VPB.t9 VPB.t8 458.724
R169 VPB.t4 VPB.t2 390.654
R170 VPB.t7 VPB.t0 337.384
R171 VPB.t6 VPB.t4 304.829
R172 VPB.t15 VPB.t9 301.87
R173 VPB.t1 VPB.t10 287.072
R174 VPB.t3 VPB.t12 269.315
R175 VPB.t8 VPB.t6 269.315
R176 VPB.t14 VPB.t15 260.437
R177 VPB.t12 VPB.t7 248.599
R178 VPB.t16 VPB.t5 248.599
R179 VPB.t13 VPB.t11 213.084
R180 VPB VPB.t16 142.056
R181 VNB.t0 VNB.t6 2677.02
R182 VNB.t1 VNB.t2 2677.02
R183 VNB.t14 VNB.t15 2677.02
R184 VNB.t12 VNB.t13 2677.02
R185 VNB.t7 VNB.t9 2591.59
R186 VNB.t3 VNB.t1 1694.5
R187 VNB.t4 VNB.t8 1509.39
R188 VNB.t5 VNB.t3 1509.39
R189 VNB.t11 VNB.t7 1452.43
R190 VNB.t6 VNB.t10 1381.23
R191 VNB.t2 VNB.t4 1381.23
R192 VNB.t8 VNB.t0 1352.75
R193 VNB.t9 VNB.t5 1253.07
R194 VNB.t15 VNB.t11 1253.07
R195 VNB.t16 VNB.t12 1196.12
R196 VNB.t13 VNB.t14 1025.24
R197 VNB VNB.t16 683.495
R198 a_1717_47.t1 a_1717_47.t0 93.0601
R199 a_1514_47.t1 a_1514_47.t0 96.3935
R200 a_1101_47.t1 a_1101_47.t0 111.394
R201 a_1675_413.t0 a_1675_413.t1 197
R202 a_1500_413.t0 a_1500_413.t1 143.06
R203 a_729_47.t0 a_729_47.t1 102.858
R204 a_381_47.t0 a_381_47.t1 60.0005
R205 a_1077_413.t0 a_1077_413.t1 171.202
R206 a_729_369.t0 a_729_369.t1 110.812
R207 a_381_369.t0 a_381_369.t1 64.6411
R208 a_299_47.n0 a_299_47.t0 28.3186
R209 a_299_47.t1 a_299_47.n0 208.333
R210 a_299_47.n0 a_299_47.n1 188.082
R211 a_299_47.n1 a_299_47.n3 380.805
R212 a_299_47.n3 a_299_47.t2 231.013
R213 a_299_47.n3 a_299_47.t3 41.1785
R214 a_299_47.n1 a_299_47.n2 20.4743
R215 a_299_47.n2 a_299_47.t5 232.434
R216 a_299_47.n2 a_299_47.t4 467.892
R217 a_1591_413.t0 a_1591_413.n0 50.0005
R218 a_1591_413.n0 a_1591_413.t1 76.6672
R219 a_1591_413.n0 a_1591_413.n2 252.105
R220 a_1591_413.n2 a_1591_413.n4 252.183
R221 a_1591_413.n4 a_1591_413.n3 70.8399
R222 a_1591_413.n4 a_1591_413.t7 269.921
R223 a_1591_413.n4 a_1591_413.t5 176.733
R224 a_1591_413.n3 a_1591_413.t6 212.081
R225 a_1591_413.n3 a_1591_413.t4 139.78
R226 a_1591_413.n2 a_1591_413.n1 691.027
R227 a_1591_413.n1 a_1591_413.t3 63.3219
R228 a_1591_413.n1 a_1591_413.t2 63.3219
R229 a_986_413.n0 a_986_413.t2 45.0005
R230 a_986_413.t0 a_986_413.n0 51.6672
R231 a_986_413.n0 a_986_413.n3 276.272
R232 a_986_413.n3 a_986_413.n1 171.939
R233 a_986_413.n3 a_986_413.n2 680.737
R234 a_986_413.n2 a_986_413.t3 70.3576
R235 a_986_413.n2 a_986_413.t1 72.7029
R236 a_986_413.n1 a_986_413.t4 230.484
R237 a_986_413.n1 a_986_413.t5 196.013
R238 a_1150_159.t1 a_1150_159.n1 140.249
R239 a_1150_159.n1 a_1150_159.n3 9.32396
R240 a_1150_159.n3 a_1150_159.t0 408.848
R241 a_1150_159.n3 a_1150_159.n2 168.486
R242 a_1150_159.n2 a_1150_159.t2 194.477
R243 a_1150_159.n2 a_1150_159.t4 318.12
R244 a_1150_159.n1 a_1150_159.n0 176.534
R245 a_1150_159.n0 a_1150_159.t3 130.054
R246 a_1150_159.n0 a_1150_159.t5 406.401
R247 a_193_47.t1 a_193_47.n0 300.372
R248 a_193_47.n0 a_193_47.n2 12.5786
R249 a_193_47.n2 a_193_47.n3 12.2528
R250 a_193_47.n3 a_193_47.t2 298.373
R251 a_193_47.n3 a_193_47.t4 308.651
R252 a_193_47.n2 a_193_47.n1 173.755
R253 a_193_47.n1 a_193_47.t5 273.572
R254 a_193_47.n1 a_193_47.t3 389.545
R255 a_193_47.n0 a_193_47.t0 395.625
R256 a_791_264.t1 a_791_264.n0 242.322
R257 a_791_264.n3 a_791_264.n2 174.017
R258 a_791_264.n0 a_791_264.n3 48.371
R259 a_791_264.n3 a_791_264.t0 362.808
R260 a_791_264.n2 a_791_264.t2 382.745
R261 a_791_264.n2 a_791_264.t3 138.53
R262 a_791_264.n0 a_791_264.n1 218.909
R263 a_791_264.n1 a_791_264.t4 310.623
R264 a_791_264.n1 a_791_264.t5 194.942
R265 a_423_343.t1 a_423_343.n1 244.181
R266 a_423_343.n1 a_423_343.n0 11.1343
R267 a_423_343.n0 a_423_343.t0 376.974
R268 a_423_343.n0 a_423_343.t3 375.568
R269 a_423_343.n1 a_423_343.t2 334.038
R270 a_27_47.t1 a_27_47.n1 288.373
R271 a_27_47.n1 a_27_47.n0 152
R272 a_27_47.n1 a_27_47.n2 35.3396
R273 a_27_47.n2 a_27_47.t0 390.443
R274 a_27_47.n2 a_27_47.n4 13.284
R275 a_27_47.n4 a_27_47.n5 194.501
R276 a_27_47.n5 a_27_47.t4 254.389
R277 a_27_47.n5 a_27_47.t2 443.44
R278 a_27_47.n4 a_27_47.n3 12.879
R279 a_27_47.n3 a_27_47.t3 344.428
R280 a_27_47.n3 a_27_47.t6 296.969
R281 a_27_47.n0 a_27_47.t5 228.06
R282 a_27_47.n0 a_27_47.t7 263.406
C0 CLK VGND 0.00714017f
C1 CLK VNB 0.0599219f
C2 CLK VPB 0.0257638f
C3 CLK VPWR 0.00712537f
C4 CLK a_193_47.n2 0.00366f
C5 CLK a_27_47.n4 0.21789f
C6 CLK.n0 VGND 0.00638853f
C7 CLK.n0 VNB 0.053614f
C8 CLK.n0 VPB 0.0230517f
C9 CLK.n0 VPWR 0.00637529f
C10 CLK.t0 VGND 0.00231116f
C11 CLK.t0 VNB 0.0193958f
C12 CLK.t0 VPB 0.00833933f
C13 CLK.t0 VPWR 0.00230637f
C14 CLK.t1 VGND 0.00346014f
C15 CLK.t1 VNB 0.0290383f
C16 CLK.t1 VPB 0.0124852f
C17 CLK.t1 VPWR 0.00345297f
C18 D DE 0.09935f
C19 D VGND 0.00466038f
C20 D VNB 0.0283997f
C21 D VPB 0.0222502f
C22 D VPWR 0.00538404f
C23 D a_193_47.n2 0.02534f
C24 D a_27_47.n4 0.03815f
C25 D a_299_47.n2 0.12798f
C26 D a_423_343.n0 0.05026f
C27 D.n0 VGND 0.00588312f
C28 D.n0 VNB 0.0358509f
C29 D.n0 VPB 0.0280879f
C30 D.n0 VPWR 0.00679665f
C31 D.t0 VGND 0.00175879f
C32 D.t0 VNB 0.0107178f
C33 D.t0 VPB 0.00839703f
C34 D.t0 VPWR 0.00203189f
C35 D.t1 VGND 0.00218771f
C36 D.t1 VNB 0.0133316f
C37 D.t1 VPB 0.0104449f
C38 D.t1 VPWR 0.00252742f
C39 DE VGND 0.00960749f
C40 DE VNB 0.0351847f
C41 DE VPB 0.0185991f
C42 DE VPWR 0.00829604f
C43 DE a_193_47.n2 0.02144f
C44 DE a_27_47.n4 0.00862f
C45 DE a_299_47.n2 0.02529f
C46 DE a_423_343.n0 0.22716f
C47 DE a_791_264.n0 0.03783f
C48 DE.n0 VGND 0.0109882f
C49 DE.n0 VNB 0.0402411f
C50 DE.n0 VPB 0.021272f
C51 DE.n0 VPWR 0.00948828f
C52 DE.n1 VGND 0.00875783f
C53 DE.n1 VNB 0.032073f
C54 DE.n1 VPB 0.0169542f
C55 DE.n1 VPWR 0.00756237f
C56 DE.n2 VGND 0.0123335f
C57 DE.n2 VNB 0.0451678f
C58 DE.n2 VPB 0.0238763f
C59 DE.n2 VPWR 0.0106499f
C60 DE.t0 VGND 0.00276704f
C61 DE.t0 VNB 0.0101335f
C62 DE.t0 VPB 0.00535669f
C63 DE.t0 VPWR 0.00238933f
C64 DE.t1 VGND 0.0030281f
C65 DE.t1 VNB 0.0110895f
C66 DE.t1 VPB 0.00586207f
C67 DE.t1 VPWR 0.00261475f
C68 DE.t2 VGND 0.0070588f
C69 DE.t2 VNB 0.0258508f
C70 DE.t2 VPB 0.0136651f
C71 DE.t2 VPWR 0.00609526f
C72 DE.t3 VGND 0.00457909f
C73 DE.t3 VNB 0.0167696f
C74 DE.t3 VPB 0.00886462f
C75 DE.t3 VPWR 0.00395403f
C76 Q VGND 0.0552411f
C77 Q VNB 0.0503313f
C78 Q VPB 0.0083167f
C79 Q VPWR 0.0734552f
C80 Q a_1591_413.n2 0.03612f
C81 Q a_791_264.n0 0.02205f
C82 Q.t0 VGND 0.0137012f
C83 Q.t0 VNB 0.0124835f
C84 Q.t0 VPB 0.00206276f
C85 Q.t0 VPWR 0.0182188f
C86 Q.t1 VGND 0.0233177f
C87 Q.t1 VNB 0.0212452f
C88 Q.t1 VPB 0.00351054f
C89 Q.t1 VPWR 0.031006f
C90 VGND VNB 1.20505f
C91 VGND VPB 0.01985f
C92 VGND VPWR 0.06244f
C93 VGND a_1101_47.t0 0.003326f
C94 VGND a_1101_47.t1 0.002854f
C95 VGND a_1150_159.n0 0.0192403f
C96 VGND a_1150_159.n1 0.0459104f
C97 VGND a_1150_159.n2 0.0194953f
C98 VGND a_1150_159.n3 0.0571866f
C99 VGND a_1150_159.t0 0.0163749f
C100 VGND a_1150_159.t1 0.012829f
C101 VGND a_1150_159.t2 0.00597846f
C102 VGND a_1150_159.t3 0.00395667f
C103 VGND a_1150_159.t4 0.00768072f
C104 VGND a_1150_159.t5 0.00943762f
C105 VGND a_1514_47.t0 0.00528144f
C106 VGND a_1514_47.t1 0.00465856f
C107 VGND a_1591_413.n0 0.00991177f
C108 VGND a_1591_413.n1 0.00777291f
C109 VGND a_1591_413.n2 0.0730091f
C110 VGND a_1591_413.n3 0.017233f
C111 VGND a_1591_413.n4 0.0343451f
C112 VGND a_1591_413.t0 0.00248953f
C113 VGND a_1591_413.t1 0.00381727f
C114 VGND a_1591_413.t2 0.002614f
C115 VGND a_1591_413.t3 0.002614f
C116 VGND a_1591_413.t4 0.00570517f
C117 VGND a_1591_413.t5 0.0049099f
C118 VGND a_1591_413.t6 0.0096815f
C119 VGND a_1591_413.t7 0.00843674f
C120 VGND a_1717_47.t0 0.00267178f
C121 VGND a_1717_47.t1 0.00237822f
C122 VGND a_193_47.n0 0.00934095f
C123 VGND a_193_47.n1 0.00533729f
C124 VGND a_193_47.n2 0.0233739f
C125 VGND a_193_47.n3 0.013217f
C126 VGND a_193_47.t0 0.00343464f
C127 VGND a_193_47.t1 0.00277983f
C128 VGND a_193_47.t2 0.00276576f
C129 VGND a_193_47.t3 0.00223371f
C130 VGND a_193_47.t4 0.00239397f
C131 VGND a_193_47.t5 0.00167292f
C132 VGND a_27_47.n0 0.00712846f
C133 VGND a_27_47.n1 0.0115336f
C134 VGND a_27_47.n2 0.0136533f
C135 VGND a_27_47.n3 0.0157779f
C136 VGND a_27_47.n4 0.0420742f
C137 VGND a_27_47.n5 0.00939734f
C138 VGND a_27_47.t0 0.00574038f
C139 VGND a_27_47.t1 0.00469362f
C140 VGND a_27_47.t2 0.0042555f
C141 VGND a_27_47.t3 0.00502471f
C142 VGND a_27_47.t4 0.00267182f
C143 VGND a_27_47.t5 0.00244104f
C144 VGND a_27_47.t6 0.00402105f
C145 VGND a_27_47.t7 0.00333705f
C146 VGND a_299_47.n0 0.0313144f
C147 VGND a_299_47.n1 0.151412f
C148 VGND a_299_47.n2 0.154292f
C149 VGND a_299_47.n3 0.0454838f
C150 VGND a_299_47.t0 0.00136006f
C151 VGND a_299_47.t1 0.0206877f
C152 VGND a_299_47.t2 0.019022f
C153 VGND a_299_47.t3 0.00801861f
C154 VGND a_299_47.t4 0.0427915f
C155 VGND a_299_47.t5 0.0180785f
C156 VGND a_381_47.t0 0.00238f
C157 VGND a_381_47.t1 0.00238f
C158 VGND a_423_343.n0 0.0429308f
C159 VGND a_423_343.n1 0.0392065f
C160 VGND a_423_343.t0 0.0118565f
C161 VGND a_423_343.t1 0.00801606f
C162 VGND a_423_343.t2 0.00907001f
C163 VGND a_423_343.t3 0.0121301f
C164 VGND a_729_47.t0 0.00445f
C165 VGND a_729_47.t1 0.00445f
C166 VGND a_791_264.n0 0.212562f
C167 VGND a_791_264.n1 0.0456781f
C168 VGND a_791_264.n2 0.041049f
C169 VGND a_791_264.n3 0.0959127f
C170 VGND a_791_264.t0 0.0252308f
C171 VGND a_791_264.t1 0.0171334f
C172 VGND a_791_264.t2 0.016834f
C173 VGND a_791_264.t3 0.00792782f
C174 VGND a_791_264.t4 0.0140748f
C175 VGND a_791_264.t5 0.0124975f
C176 VGND a_986_413.n0 0.0109661f
C177 VGND a_986_413.n1 0.0173765f
C178 VGND a_986_413.n2 0.00700572f
C179 VGND a_986_413.n3 0.055566f
C180 VGND a_986_413.t0 0.00218252f
C181 VGND a_986_413.t1 0.00254627f
C182 VGND a_986_413.t2 0.0019009f
C183 VGND a_986_413.t3 0.00246413f
C184 VGND a_986_413.t4 0.00709238f
C185 VGND a_986_413.t5 0.0066095f
C186 VNB VPB 2.19949f
C187 VNB VPWR 0.94024f
C188 VNB a_1150_159.n0 0.0211003f
C189 VNB a_1150_159.n1 0.0503488f
C190 VNB a_1150_159.n2 0.02138f
C191 VNB a_1150_159.n3 0.062715f
C192 VNB a_1150_159.t0 0.0179579f
C193 VNB a_1150_159.t1 0.0140692f
C194 VNB a_1150_159.t2 0.00655641f
C195 VNB a_1150_159.t3 0.00433917f
C196 VNB a_1150_159.t4 0.00842324f
C197 VNB a_1150_159.t5 0.01035f
C198 VNB a_1591_413.n0 0.0133532f
C199 VNB a_1591_413.n1 0.0104718f
C200 VNB a_1591_413.n2 0.0983587f
C201 VNB a_1591_413.n3 0.0232165f
C202 VNB a_1591_413.n4 0.0462701f
C203 VNB a_1591_413.t0 0.00335392f
C204 VNB a_1591_413.t1 0.00514267f
C205 VNB a_1591_413.t2 0.00352161f
C206 VNB a_1591_413.t3 0.00352161f
C207 VNB a_1591_413.t4 0.00768607f
C208 VNB a_1591_413.t5 0.00661467f
C209 VNB a_1591_413.t6 0.013043f
C210 VNB a_1591_413.t7 0.0113661f
C211 VNB a_193_47.n0 0.0302335f
C212 VNB a_193_47.n1 0.017275f
C213 VNB a_193_47.n2 0.0756534f
C214 VNB a_193_47.n3 0.0427791f
C215 VNB a_193_47.t0 0.0111168f
C216 VNB a_193_47.t1 0.00899738f
C217 VNB a_193_47.t2 0.00895185f
C218 VNB a_193_47.t3 0.00722979f
C219 VNB a_193_47.t4 0.00774849f
C220 VNB a_193_47.t5 0.00541469f
C221 VNB a_27_47.n0 0.0185978f
C222 VNB a_27_47.n1 0.0300907f
C223 VNB a_27_47.n2 0.0356209f
C224 VNB a_27_47.n3 0.0411639f
C225 VNB a_27_47.n4 0.10977f
C226 VNB a_27_47.n5 0.0245172f
C227 VNB a_27_47.t0 0.0149764f
C228 VNB a_27_47.t1 0.0122454f
C229 VNB a_27_47.t2 0.0111024f
C230 VNB a_27_47.t3 0.0131093f
C231 VNB a_27_47.t4 0.00697065f
C232 VNB a_27_47.t5 0.00636856f
C233 VNB a_27_47.t6 0.0104907f
C234 VNB a_27_47.t7 0.00870622f
C235 VNB a_299_47.n0 0.0031902f
C236 VNB a_299_47.n1 0.0154253f
C237 VNB a_299_47.n2 0.0157187f
C238 VNB a_299_47.n3 0.00463372f
C239 VNB a_299_47.t0 0.000138558f
C240 VNB a_299_47.t1 0.00210759f
C241 VNB a_299_47.t2 0.00193789f
C242 VNB a_299_47.t3 0.000816906f
C243 VNB a_299_47.t4 0.00435944f
C244 VNB a_299_47.t5 0.00184177f
C245 VNB a_423_343.n0 0.0351015f
C246 VNB a_423_343.n1 0.0320563f
C247 VNB a_423_343.t0 0.00969422f
C248 VNB a_423_343.t1 0.00655416f
C249 VNB a_423_343.t2 0.00741589f
C250 VNB a_423_343.t3 0.00991794f
C251 VNB a_791_264.n0 0.0936855f
C252 VNB a_791_264.n1 0.0201324f
C253 VNB a_791_264.n2 0.0180921f
C254 VNB a_791_264.n3 0.042273f
C255 VNB a_791_264.t0 0.0111203f
C256 VNB a_791_264.t1 0.00755145f
C257 VNB a_791_264.t2 0.0074195f
C258 VNB a_791_264.t3 0.00349414f
C259 VNB a_791_264.t4 0.0062034f
C260 VNB a_791_264.t5 0.0055082f
C261 VNB a_986_413.n0 0.0095378f
C262 VNB a_986_413.n1 0.0151134f
C263 VNB a_986_413.n2 0.00609327f
C264 VNB a_986_413.n3 0.0483289f
C265 VNB a_986_413.t0 0.00189826f
C266 VNB a_986_413.t1 0.00221463f
C267 VNB a_986_413.t2 0.00165332f
C268 VNB a_986_413.t3 0.00214319f
C269 VNB a_986_413.t4 0.00616864f
C270 VNB a_986_413.t5 0.00574865f
C271 VPB VPWR 0.29878f
C272 VPB a_1150_159.n0 0.0171413f
C273 VPB a_1150_159.n1 0.040902f
C274 VPB a_1150_159.n2 0.0173685f
C275 VPB a_1150_159.n3 0.050948f
C276 VPB a_1150_159.t0 0.0145885f
C277 VPB a_1150_159.t1 0.0114295f
C278 VPB a_1150_159.t2 0.00532626f
C279 VPB a_1150_159.t3 0.00352503f
C280 VPB a_1150_159.t4 0.00684282f
C281 VPB a_1150_159.t5 0.00840805f
C282 VPB a_1591_413.n0 0.00801075f
C283 VPB a_1591_413.n1 0.00628212f
C284 VPB a_1591_413.n2 0.0590064f
C285 VPB a_1591_413.n3 0.0139278f
C286 VPB a_1591_413.n4 0.0277579f
C287 VPB a_1591_413.t0 0.00201205f
C288 VPB a_1591_413.t1 0.00308514f
C289 VPB a_1591_413.t2 0.00211265f
C290 VPB a_1591_413.t3 0.00211265f
C291 VPB a_1591_413.t4 0.00461096f
C292 VPB a_1591_413.t5 0.00396821f
C293 VPB a_1591_413.t6 0.00782465f
C294 VPB a_1591_413.t7 0.00681863f
C295 VPB a_193_47.n0 0.0289563f
C296 VPB a_193_47.n1 0.0165452f
C297 VPB a_193_47.n2 0.0724573f
C298 VPB a_193_47.n3 0.0409718f
C299 VPB a_193_47.t0 0.0106471f
C300 VPB a_193_47.t1 0.00861727f
C301 VPB a_193_47.t2 0.00857366f
C302 VPB a_193_47.t3 0.00692435f
C303 VPB a_193_47.t4 0.00742114f
C304 VPB a_193_47.t5 0.00518594f
C305 VPB a_27_47.n0 0.0145123f
C306 VPB a_27_47.n1 0.0234804f
C307 VPB a_27_47.n2 0.0277958f
C308 VPB a_27_47.n3 0.0321211f
C309 VPB a_27_47.n4 0.0856557f
C310 VPB a_27_47.n5 0.0191313f
C311 VPB a_27_47.t0 0.0116864f
C312 VPB a_27_47.t1 0.00955538f
C313 VPB a_27_47.t2 0.00866345f
C314 VPB a_27_47.t3 0.0102294f
C315 VPB a_27_47.t4 0.00543935f
C316 VPB a_27_47.t5 0.00496953f
C317 VPB a_27_47.t6 0.00818616f
C318 VPB a_27_47.t7 0.00679365f
C319 VPB a_299_47.n0 0.00217279f
C320 VPB a_299_47.n1 0.0105059f
C321 VPB a_299_47.n2 0.0107057f
C322 VPB a_299_47.n3 0.00315595f
C323 VPB a_299_47.t0 9.43694e-05f
C324 VPB a_299_47.t1 0.00143545f
C325 VPB a_299_47.t2 0.00131986f
C326 VPB a_299_47.t3 0.000556382f
C327 VPB a_299_47.t4 0.00296914f
C328 VPB a_299_47.t5 0.0012544f
C329 VPB a_423_343.n0 0.0379552f
C330 VPB a_423_343.n1 0.0346624f
C331 VPB a_423_343.t0 0.0104823f
C332 VPB a_423_343.t1 0.007087f
C333 VPB a_423_343.t2 0.00801879f
C334 VPB a_423_343.t3 0.0107242f
C335 VPB a_791_264.n0 0.0868856f
C336 VPB a_791_264.n1 0.0186711f
C337 VPB a_791_264.n2 0.016779f
C338 VPB a_791_264.n3 0.0392047f
C339 VPB a_791_264.t0 0.0103132f
C340 VPB a_791_264.t1 0.00700335f
C341 VPB a_791_264.t2 0.00688097f
C342 VPB a_791_264.t3 0.00324053f
C343 VPB a_791_264.t4 0.00575314f
C344 VPB a_791_264.t5 0.0051084f
C345 VPB a_986_413.n0 0.00850204f
C346 VPB a_986_413.n1 0.0134721f
C347 VPB a_986_413.n2 0.00543157f
C348 VPB a_986_413.n3 0.0430806f
C349 VPB a_986_413.t0 0.00169212f
C350 VPB a_986_413.t1 0.00197414f
C351 VPB a_986_413.t2 0.00147378f
C352 VPB a_986_413.t3 0.00191045f
C353 VPB a_986_413.t4 0.00549876f
C354 VPB a_986_413.t5 0.00512438f
C355 VPWR a_1077_413.t0 0.0018f
C356 VPWR a_1077_413.t1 0.0018f
C357 VPWR a_1150_159.n0 0.0161108f
C358 VPWR a_1150_159.n1 0.038443f
C359 VPWR a_1150_159.n2 0.0163243f
C360 VPWR a_1150_159.n3 0.047885f
C361 VPWR a_1150_159.t0 0.0137115f
C362 VPWR a_1150_159.t1 0.0107423f
C363 VPWR a_1150_159.t2 0.00500604f
C364 VPWR a_1150_159.t3 0.0033131f
C365 VPWR a_1150_159.t4 0.00643143f
C366 VPWR a_1150_159.t5 0.00790256f
C367 VPWR a_1500_413.t0 0.0047f
C368 VPWR a_1500_413.t1 0.0047f
C369 VPWR a_1591_413.n0 0.00922651f
C370 VPWR a_1591_413.n1 0.00723553f
C371 VPWR a_1591_413.n2 0.0679616f
C372 VPWR a_1591_413.n3 0.0160416f
C373 VPWR a_1591_413.n4 0.0319706f
C374 VPWR a_1591_413.t0 0.00231741f
C375 VPWR a_1591_413.t1 0.00355336f
C376 VPWR a_1591_413.t2 0.00243328f
C377 VPWR a_1591_413.t3 0.00243328f
C378 VPWR a_1591_413.t4 0.00531074f
C379 VPWR a_1591_413.t5 0.00457045f
C380 VPWR a_1591_413.t6 0.00901216f
C381 VPWR a_1591_413.t7 0.00785346f
C382 VPWR a_1675_413.t0 0.00266f
C383 VPWR a_1675_413.t1 0.00266f
C384 VPWR a_193_47.n0 0.0142016f
C385 VPWR a_193_47.n1 0.0081146f
C386 VPWR a_193_47.n2 0.0355367f
C387 VPWR a_193_47.n3 0.0200946f
C388 VPWR a_193_47.t0 0.00522188f
C389 VPWR a_193_47.t1 0.00422635f
C390 VPWR a_193_47.t2 0.00420496f
C391 VPWR a_193_47.t3 0.00339605f
C392 VPWR a_193_47.t4 0.0036397f
C393 VPWR a_193_47.t5 0.00254345f
C394 VPWR a_27_47.n0 0.0334586f
C395 VPWR a_27_47.n1 0.0541349f
C396 VPWR a_27_47.n2 0.064084f
C397 VPWR a_27_47.n3 0.0740562f
C398 VPWR a_27_47.n4 0.197482f
C399 VPWR a_27_47.n5 0.0441079f
C400 VPWR a_27_47.t0 0.0269434f
C401 VPWR a_27_47.t1 0.0220302f
C402 VPWR a_27_47.t2 0.0199739f
C403 VPWR a_27_47.t3 0.0235843f
C404 VPWR a_27_47.t4 0.0125406f
C405 VPWR a_27_47.t5 0.0114574f
C406 VPWR a_27_47.t6 0.0188734f
C407 VPWR a_27_47.t7 0.015663f
C408 VPWR a_299_47.n0 0.00956424f
C409 VPWR a_299_47.n1 0.0462451f
C410 VPWR a_299_47.n2 0.0471247f
C411 VPWR a_299_47.n3 0.0138919f
C412 VPWR a_299_47.t0 0.000415397f
C413 VPWR a_299_47.t1 0.00631857f
C414 VPWR a_299_47.t2 0.0058098f
C415 VPWR a_299_47.t3 0.00244909f
C416 VPWR a_299_47.t4 0.0130696f
C417 VPWR a_299_47.t5 0.00552164f
C418 VPWR a_381_369.t0 0.00451f
C419 VPWR a_381_369.t1 0.00451f
C420 VPWR a_423_343.n0 0.0617778f
C421 VPWR a_423_343.n1 0.0564183f
C422 VPWR a_423_343.t0 0.0170616f
C423 VPWR a_423_343.t1 0.0115352f
C424 VPWR a_423_343.t2 0.0130518f
C425 VPWR a_423_343.t3 0.0174553f
C426 VPWR a_729_369.t0 0.007645f
C427 VPWR a_729_369.t1 0.007645f
C428 VPWR a_791_264.n0 0.112646f
C429 VPWR a_791_264.n1 0.0242069f
C430 VPWR a_791_264.n2 0.0217537f
C431 VPWR a_791_264.n3 0.0508285f
C432 VPWR a_791_264.t0 0.0133709f
C433 VPWR a_791_264.t1 0.00907975f
C434 VPWR a_791_264.t2 0.0089211f
C435 VPWR a_791_264.t3 0.0042013f
C436 VPWR a_791_264.t4 0.00745887f
C437 VPWR a_791_264.t5 0.00662297f
C438 VPWR a_986_413.n0 0.0177833f
C439 VPWR a_986_413.n1 0.028179f
C440 VPWR a_986_413.n2 0.011361f
C441 VPWR a_986_413.n3 0.0901096f
C442 VPWR a_986_413.t0 0.00353933f
C443 VPWR a_986_413.t1 0.0041292f
C444 VPWR a_986_413.t2 0.00308264f
C445 VPWR a_986_413.t3 0.003996f
C446 VPWR a_986_413.t4 0.0115015f
C447 VPWR a_986_413.t5 0.0107184f
C448 a_1077_413.t1 a_27_47.n4 0.00214f
C449 a_1077_413.t1 a_986_413.n3 0.00801f
C450 a_1101_47.t0 a_791_264.n0 0.00153f
C451 a_1101_47.t0 a_986_413.n3 0.00737f
C452 a_1150_159.n3 a_1591_413.n2 0.00507f
C453 a_1150_159.n3 a_193_47.n2 0.15127f
C454 a_1150_159.n3 a_27_47.n4 0.16176f
C455 a_1150_159.n3 a_791_264.n0 0.08171f
C456 a_1150_159.n3 a_986_413.n3 0.27052f
C457 a_1500_413.t1 a_1591_413.n2 0.00208f
C458 a_1500_413.t1 a_27_47.n4 0.00239f
C459 a_1514_47.t0 a_1591_413.n2 0.00247f
C460 a_1514_47.t0 a_791_264.n0 0.00234f
C461 a_1591_413.n2 a_1675_413.t1 0.00872f
C462 a_1591_413.n2 a_1717_47.t0 0.00647f
C463 a_1591_413.n2 a_193_47.n2 0.19604f
C464 a_1591_413.n2 a_27_47.n4 0.03358f
C465 a_1591_413.n2 a_791_264.n0 0.32465f
C466 a_1717_47.t0 a_791_264.n0 0.0012f
C467 a_193_47.n2 a_27_47.n4 1.3301f
C468 a_193_47.n2 a_299_47.n2 0.35872f
C469 a_193_47.n2 a_423_343.n0 0.05435f
C470 a_193_47.n2 a_791_264.n0 0.38634f
C471 a_193_47.n2 a_986_413.n3 0.06843f
C472 a_27_47.n4 a_299_47.n2 0.0939f
C473 a_27_47.n4 a_381_369.t1 0.00282f
C474 a_27_47.n4 a_423_343.n0 0.03638f
C475 a_27_47.n4 a_729_369.t1 0.00481f
C476 a_27_47.n4 a_791_264.n0 0.09784f
C477 a_27_47.n4 a_986_413.n3 0.22239f
C478 a_299_47.n2 a_381_369.t1 0.00376f
C479 a_299_47.n2 a_381_47.t1 0.00472f
C480 a_299_47.n2 a_423_343.n0 0.05656f
C481 a_299_47.n2 a_729_369.t1 0.00622f
C482 a_299_47.n2 a_729_47.t1 0.0081f
C483 a_299_47.n2 a_791_264.n0 0.21269f
C484 a_299_47.n2 a_986_413.n3 0.03618f
C485 a_423_343.n0 a_791_264.n0 0.08685f
C486 a_729_369.t1 a_791_264.n0 0.00301f
C487 a_729_47.t1 a_791_264.n0 0.00262f
C488 a_791_264.n0 a_986_413.n3 0.03344f
.ends
