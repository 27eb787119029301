* sky130_fd_sc_hd__dfrtp_2 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_805_47.t0 a_761_289.t4 a_639_47.t0 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1401 ps=1.1 w=0.42 l=0.15 nrd=0 nrs=0
X1 a_1217_47.t1 a_27_47.t2 a_1108_47.t1 VNB.t7 sky130_fd_pr__special_nfet_01v8 ad=0.0669 pd=0.75 as=0.0711 ps=0.755 w=0.36 l=0.15 nrd=0 nrs=0
X2 VGND.t3 a_1283_21.t3 Q.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0
X3 a_1283_21.t0 a_1108_47.t4 a_1462_47.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.06405 ps=0.725 w=0.42 l=0.15 nrd=0 nrs=0
X4 a_651_413.t0 a_27_47.t6 a_543_47.t1 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.1155 pd=0.97 as=0.07245 ps=0.765 w=0.42 l=0.15 nrd=0 nrs=0
X5 VPWR.t4 a_1283_21.t6 Q.t2 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0
X6 a_1108_47.t0 a_193_47.t2 a_761_289.t0 VNB.t4 sky130_fd_pr__special_nfet_01v8 ad=0.0711 pd=0.755 as=0.0999 ps=0.985 w=0.36 l=0.15 nrd=0 nrs=0
X7 VGND.t0 RESET_B.t1 a_805_47.t1 VNB.t12 sky130_fd_pr__nfet_01v8 ad=0.1346 pd=1.15 as=0.0441 ps=0.63 w=0.42 l=0.15 nrd=0 nrs=0
X8 Q.t3 a_1283_21.t7 VPWR.t5 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.3012 ps=2.66 w=1 l=0.15 nrd=0 nrs=0
X9 VPWR.t2 CLK.t1 a_27_47.t0 VPB.t14 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X10 a_448_47.t2 D.t1 VPWR.t8 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X11 a_761_289.t2 a_543_47.t4 VGND.t8 VNB.t9 sky130_fd_pr__nfet_01v8 ad=0.0999 pd=0.985 as=0.1346 ps=1.15 w=0.64 l=0.15 nrd=0 nrs=0
X12 a_193_47.t0 a_27_47.t5 VGND.t6 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X13 a_1108_47.t3 a_27_47.t4 a_761_289.t3 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.12915 ps=1.185 w=0.42 l=0.15 nrd=0 nrs=0
X14 a_1462_47.t1 RESET_B.t0 VGND.t7 VNB.t13 sky130_fd_pr__nfet_01v8 ad=0.06405 pd=0.725 as=0.12495 ps=1.015 w=0.42 l=0.15 nrd=0 nrs=0
X15 a_543_47.t2 a_27_47.t3 a_448_47.t1 VNB.t6 sky130_fd_pr__special_nfet_01v8 ad=0.0594 pd=0.69 as=0.066 ps=0.745 w=0.36 l=0.15 nrd=0 nrs=0
X16 a_543_47.t0 a_193_47.t5 a_448_47.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.07245 pd=0.765 as=0.0651 ps=0.73 w=0.42 l=0.15 nrd=0 nrs=0
X17 a_448_47.t3 D.t0 VGND.t2 VNB.t11 sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.2205 ps=1.89 w=0.42 l=0.15 nrd=0 nrs=0
X18 VPWR.t3 a_1283_21.t8 a_1270_413.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.0819 pd=0.81 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X19 VPWR.t7 a_1108_47.t5 a_1283_21.t1 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X20 a_1270_413.t1 a_193_47.t4 a_1108_47.t2 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0588 ps=0.7 w=0.42 l=0.15 nrd=0 nrs=0
X21 a_193_47.t1 a_27_47.t7 VPWR.t9 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0
X22 a_1283_21.t2 RESET_B.t2 VPWR.t1 VPB.t13 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0819 ps=0.81 w=0.42 l=0.15 nrd=0 nrs=0
X23 VPWR.t10 a_761_289.t5 a_651_413.t1 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.07035 pd=0.755 as=0.1155 ps=0.97 w=0.42 l=0.15 nrd=0 nrs=0
X24 Q.t1 a_1283_21.t4 VGND.t4 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.2087 ps=2.02 w=0.65 l=0.15 nrd=0 nrs=0
X25 a_639_47.t1 a_193_47.t3 a_543_47.t3 VNB.t10 sky130_fd_pr__special_nfet_01v8 ad=0.1401 pd=1.1 as=0.0594 ps=0.69 w=0.36 l=0.15 nrd=0 nrs=0
X26 VGND.t5 a_1283_21.t5 a_1217_47.t0 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.12495 pd=1.015 as=0.0669 ps=0.75 w=0.42 l=0.15 nrd=0 nrs=0
X27 a_651_413.t2 RESET_B.t3 VPWR.t0 VPB.t12 sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.07035 ps=0.755 w=0.42 l=0.15 nrd=0 nrs=0
X28 VGND.t1 CLK.t0 a_27_47.t1 VNB.t14 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X29 a_761_289.t1 a_543_47.t5 VPWR.t6 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.12915 pd=1.185 as=0.2184 ps=2.2 w=0.84 l=0.15 nrd=0 nrs=0
R0 Q.n2 Q 586.793
R1 Q.n3 Q.n2 585
R2 Q.n1 Q.n0 185
R3 Q Q.n1 49.0339
R4 Q.n2 Q.t2 26.5955
R5 Q.n2 Q.t3 26.5955
R6 Q.n0 Q.t0 24.9236
R7 Q.n0 Q.t1 24.9236
R8 Q.n3 Q 15.6165
R9 Q.n1 Q 10.4965
R10 Q Q.n3 1.7925
R11 VGND.n36 VGND.t2 307.536
R12 VGND.n8 VGND.t3 244.825
R13 VGND.n9 VGND.t4 226.882
R14 VGND.n16 VGND.n15 209.254
R15 VGND.n25 VGND.n24 199.739
R16 VGND.n39 VGND.n38 199.739
R17 VGND.n15 VGND.t7 100.001
R18 VGND.n24 VGND.t0 72.8576
R19 VGND.n15 VGND.t5 70.0005
R20 VGND.n24 VGND.t8 60.5809
R21 VGND.n38 VGND.t6 38.5719
R22 VGND.n38 VGND.t1 38.5719
R23 VGND.n10 VGND.n7 34.6358
R24 VGND.n14 VGND.n7 34.6358
R25 VGND.n18 VGND.n17 34.6358
R26 VGND.n18 VGND.n5 34.6358
R27 VGND.n22 VGND.n5 34.6358
R28 VGND.n23 VGND.n22 34.6358
R29 VGND.n26 VGND.n3 34.6358
R30 VGND.n30 VGND.n3 34.6358
R31 VGND.n31 VGND.n30 34.6358
R32 VGND.n32 VGND.n31 34.6358
R33 VGND.n32 VGND.n1 34.6358
R34 VGND.n37 VGND.n36 29.7417
R35 VGND.n10 VGND.n9 24.8476
R36 VGND.n39 VGND.n37 22.9652
R37 VGND.n16 VGND.n14 17.6946
R38 VGND.n36 VGND.n1 14.6829
R39 VGND.n37 VGND.n0 9.3005
R40 VGND.n36 VGND.n35 9.3005
R41 VGND.n34 VGND.n1 9.3005
R42 VGND.n33 VGND.n32 9.3005
R43 VGND.n31 VGND.n2 9.3005
R44 VGND.n30 VGND.n29 9.3005
R45 VGND.n28 VGND.n3 9.3005
R46 VGND.n27 VGND.n26 9.3005
R47 VGND.n23 VGND.n4 9.3005
R48 VGND.n22 VGND.n21 9.3005
R49 VGND.n20 VGND.n5 9.3005
R50 VGND.n19 VGND.n18 9.3005
R51 VGND.n17 VGND.n6 9.3005
R52 VGND.n14 VGND.n13 9.3005
R53 VGND.n12 VGND.n7 9.3005
R54 VGND.n11 VGND.n10 9.3005
R55 VGND.n26 VGND.n25 7.90638
R56 VGND.n40 VGND.n39 7.12063
R57 VGND.n9 VGND.n8 6.48892
R58 VGND.n17 VGND.n16 2.63579
R59 VGND.n25 VGND.n23 1.88285
R60 VGND.n11 VGND.n8 0.663075
R61 VGND.n40 VGND.n0 0.148519
R62 VGND.n12 VGND.n11 0.120292
R63 VGND.n13 VGND.n12 0.120292
R64 VGND.n13 VGND.n6 0.120292
R65 VGND.n19 VGND.n6 0.120292
R66 VGND.n20 VGND.n19 0.120292
R67 VGND.n21 VGND.n20 0.120292
R68 VGND.n21 VGND.n4 0.120292
R69 VGND.n27 VGND.n4 0.120292
R70 VGND.n28 VGND.n27 0.120292
R71 VGND.n29 VGND.n28 0.120292
R72 VGND.n29 VGND.n2 0.120292
R73 VGND.n33 VGND.n2 0.120292
R74 VGND.n34 VGND.n33 0.120292
R75 VGND.n35 VGND.n34 0.120292
R76 VGND.n35 VGND.n0 0.120292
R77 VGND VGND.n40 0.114842
R78 VPWR.n23 VPWR.t6 806.511
R79 VPWR.n2 VPWR.t8 667.778
R80 VPWR.n10 VPWR.t7 667.751
R81 VPWR.n17 VPWR.n9 604.457
R82 VPWR.n39 VPWR.n1 604.394
R83 VPWR.n26 VPWR.n25 601.679
R84 VPWR.n12 VPWR.t5 343.579
R85 VPWR.n11 VPWR.t4 257.204
R86 VPWR.n9 VPWR.t3 119.608
R87 VPWR.n25 VPWR.t10 93.81
R88 VPWR.n25 VPWR.t0 63.3219
R89 VPWR.n9 VPWR.t1 63.3219
R90 VPWR.n1 VPWR.t9 41.5552
R91 VPWR.n1 VPWR.t2 41.5552
R92 VPWR.n38 VPWR.n37 34.6358
R93 VPWR.n31 VPWR.n4 34.6358
R94 VPWR.n32 VPWR.n31 34.6358
R95 VPWR.n33 VPWR.n32 34.6358
R96 VPWR.n27 VPWR.n24 34.6358
R97 VPWR.n18 VPWR.n7 34.6358
R98 VPWR.n22 VPWR.n7 34.6358
R99 VPWR.n33 VPWR.n2 32.377
R100 VPWR.n23 VPWR.n22 32.0005
R101 VPWR.n17 VPWR.n16 30.1181
R102 VPWR.n13 VPWR.n12 24.8476
R103 VPWR.n39 VPWR.n38 22.9652
R104 VPWR.n18 VPWR.n17 20.3299
R105 VPWR.n37 VPWR.n2 18.0711
R106 VPWR.n24 VPWR.n23 9.41227
R107 VPWR.n14 VPWR.n13 9.3005
R108 VPWR.n16 VPWR.n15 9.3005
R109 VPWR.n17 VPWR.n8 9.3005
R110 VPWR.n19 VPWR.n18 9.3005
R111 VPWR.n20 VPWR.n7 9.3005
R112 VPWR.n22 VPWR.n21 9.3005
R113 VPWR.n23 VPWR.n6 9.3005
R114 VPWR.n24 VPWR.n5 9.3005
R115 VPWR.n28 VPWR.n27 9.3005
R116 VPWR.n29 VPWR.n4 9.3005
R117 VPWR.n31 VPWR.n30 9.3005
R118 VPWR.n32 VPWR.n3 9.3005
R119 VPWR.n34 VPWR.n33 9.3005
R120 VPWR.n35 VPWR.n2 9.3005
R121 VPWR.n37 VPWR.n36 9.3005
R122 VPWR.n38 VPWR.n0 9.3005
R123 VPWR.n16 VPWR.n10 9.03579
R124 VPWR.n40 VPWR.n39 7.12063
R125 VPWR.n12 VPWR.n11 6.48892
R126 VPWR.n26 VPWR.n4 6.02403
R127 VPWR.n27 VPWR.n26 3.76521
R128 VPWR.n13 VPWR.n10 0.753441
R129 VPWR.n14 VPWR.n11 0.663075
R130 VPWR.n40 VPWR.n0 0.148519
R131 VPWR.n15 VPWR.n14 0.120292
R132 VPWR.n15 VPWR.n8 0.120292
R133 VPWR.n19 VPWR.n8 0.120292
R134 VPWR.n20 VPWR.n19 0.120292
R135 VPWR.n21 VPWR.n20 0.120292
R136 VPWR.n21 VPWR.n6 0.120292
R137 VPWR.n6 VPWR.n5 0.120292
R138 VPWR.n28 VPWR.n5 0.120292
R139 VPWR.n29 VPWR.n28 0.120292
R140 VPWR.n30 VPWR.n29 0.120292
R141 VPWR.n30 VPWR.n3 0.120292
R142 VPWR.n34 VPWR.n3 0.120292
R143 VPWR.n35 VPWR.n34 0.120292
R144 VPWR.n36 VPWR.n35 0.120292
R145 VPWR.n36 VPWR.n0 0.120292
R146 VPWR VPWR.n40 0.114842
R147 RESET_B.n6 RESET_B.t3 408.63
R148 RESET_B.n2 RESET_B.t2 347.577
R149 RESET_B.n2 RESET_B.t0 193.337
R150 RESET_B.n7 RESET_B.n6 165.072
R151 RESET_B.n3 RESET_B.n2 152
R152 RESET_B.n6 RESET_B.t1 132.282
R153 RESET_B RESET_B.n1 14.0185
R154 RESET_B.n1 RESET_B 9.37931
R155 RESET_B.n5 RESET_B.n4 9.3005
R156 RESET_B.n3 RESET_B 4.67077
R157 RESET_B.n1 RESET_B 4.53383
R158 RESET_B.n4 RESET_B 2.94104
R159 RESET_B.n4 RESET_B.n3 2.76807
R160 RESET_B.n8 RESET_B 2.36657
R161 RESET_B RESET_B.n8 0.580857
R162 RESET_B.n7 RESET_B 0.225552
R163 RESET_B.n0 RESET_B 0.196446
R164 RESET_B.n8 RESET_B.n7 0.128681
R165 RESET_B.n5 RESET_B.n0 0.03675
R166 RESET_B RESET_B.n5 0.03675
R167 RESET_B RESET_B.n0 0.00725676
R168 D.n0 D.t0 333.651
R169 D.n0 D.t1 297.233
R170 D D.n0 196.737
R171 CLK.n0 CLK.t1 294.557
R172 CLK.n0 CLK.t0 211.01
R173 CLK.n1 CLK.n0 152
R174 CLK CLK.n1 10.4234
R175 CLK.n1 CLK 2.01193
R176 VPB.t7 VPB.t11 790.188
R177 VPB.t5 VPB.t3 636.293
R178 VPB.t12 VPB.t4 583.023
R179 VPB.t6 VPB.t8 414.33
R180 VPB.t1 VPB.t13 319.627
R181 VPB.t4 VPB.t10 292.991
R182 VPB.t0 VPB.t6 292.991
R183 VPB.t8 VPB.t12 287.072
R184 VPB.t11 VPB.t0 272.274
R185 VPB.t10 VPB.t9 254.518
R186 VPB.t3 VPB.t2 248.599
R187 VPB.t13 VPB.t5 248.599
R188 VPB.t9 VPB.t1 248.599
R189 VPB.t14 VPB.t7 248.599
R190 VPB VPB.t14 192.369
R191 VNB.t5 VNB.t11 3631.07
R192 VNB.t0 VNB.t2 2961.81
R193 VNB.t10 VNB.t8 2363.75
R194 VNB.t3 VNB.t13 2121.68
R195 VNB.t12 VNB.t9 1879.61
R196 VNB.t4 VNB.t7 1552.1
R197 VNB.t9 VNB.t4 1409.71
R198 VNB.t7 VNB.t3 1366.99
R199 VNB.t6 VNB.t10 1366.99
R200 VNB.t11 VNB.t6 1352.75
R201 VNB.t13 VNB.t0 1295.79
R202 VNB.t2 VNB.t1 1196.12
R203 VNB.t14 VNB.t5 1196.12
R204 VNB.t8 VNB.t12 1025.24
R205 VNB VNB.t14 925.567
R206 a_1462_47.t0 a_1462_47.t1 87.1434
R207 a_1217_47.t1 a_1217_47.t0 94.7268
R208 a_805_47.t0 a_805_47.t1 60.0005
R209 a_639_47.t1 a_639_47.t0 198.571
R210 a_1270_413.t0 a_1270_413.t1 126.644
R211 a_651_413.t0 a_651_413.n0 194.655
R212 a_651_413.n0 a_651_413.t1 63.3219
R213 a_651_413.n0 a_651_413.t2 1327.82
R214 a_448_47.n0 a_448_47.t3 29.7268
R215 a_448_47.t1 a_448_47.n0 63.3338
R216 a_448_47.n0 a_448_47.n1 926.024
R217 a_448_47.n1 a_448_47.t2 63.3219
R218 a_448_47.n1 a_448_47.t0 82.0838
R219 a_1108_47.t0 a_1108_47.n0 70.0005
R220 a_1108_47.n0 a_1108_47.t1 61.6672
R221 a_1108_47.n0 a_1108_47.n2 300.2
R222 a_1108_47.n2 a_1108_47.n3 225.036
R223 a_1108_47.n3 a_1108_47.t4 366.856
R224 a_1108_47.n3 a_1108_47.t5 174.056
R225 a_1108_47.n2 a_1108_47.n1 636.953
R226 a_1108_47.n1 a_1108_47.t3 68.0124
R227 a_1108_47.n1 a_1108_47.t2 63.3219
R228 a_1283_21.t0 a_1283_21.n5 223.571
R229 a_1283_21.n5 a_1283_21.n4 37.7195
R230 a_1283_21.n4 a_1283_21.n3 807.871
R231 a_1283_21.n3 a_1283_21.t2 63.3219
R232 a_1283_21.n3 a_1283_21.t1 63.3219
R233 a_1283_21.n4 a_1283_21.n2 176.576
R234 a_1283_21.n2 a_1283_21.n1 61.346
R235 a_1283_21.n2 a_1283_21.t7 212.081
R236 a_1283_21.n2 a_1283_21.t4 139.78
R237 a_1283_21.n1 a_1283_21.t6 212.081
R238 a_1283_21.n1 a_1283_21.t3 139.78
R239 a_1283_21.n5 a_1283_21.n0 251.167
R240 a_1283_21.n0 a_1283_21.t8 389.183
R241 a_1283_21.n0 a_1283_21.t5 174.891
R242 a_543_47.t2 a_543_47.n0 65.0005
R243 a_543_47.n0 a_543_47.t3 45.0005
R244 a_543_47.n0 a_543_47.n3 284.012
R245 a_543_47.n3 a_543_47.n2 253.648
R246 a_543_47.n2 a_543_47.t4 168.701
R247 a_543_47.n2 a_543_47.t5 332.58
R248 a_543_47.n3 a_543_47.n1 674.338
R249 a_543_47.n1 a_543_47.t0 65.6672
R250 a_543_47.n1 a_543_47.t1 96.1553
R251 a_761_289.n0 a_761_289.t2 31.9797
R252 a_761_289.t0 a_761_289.n0 63.3338
R253 a_761_289.n0 a_761_289.n2 260.339
R254 a_761_289.n2 a_761_289.n3 246.119
R255 a_761_289.n3 a_761_289.t4 350.253
R256 a_761_289.n3 a_761_289.t5 189.588
R257 a_761_289.n2 a_761_289.n1 647.119
R258 a_761_289.n1 a_761_289.t1 41.0422
R259 a_761_289.n1 a_761_289.t3 89.1195
R260 a_193_47.t0 a_193_47.n0 325.971
R261 a_193_47.n2 a_193_47.n1 9.3005
R262 a_193_47.n0 a_193_47.n2 10.8867
R263 a_193_47.n2 a_193_47.n3 16.879
R264 a_193_47.n3 a_193_47.t4 305.683
R265 a_193_47.n3 a_193_47.t2 351.356
R266 a_193_47.n1 a_193_47.t5 309.935
R267 a_193_47.n1 a_193_47.t3 334.717
R268 a_193_47.n0 a_193_47.t1 370.026
R269 a_27_47.t1 a_27_47.n2 280.223
R270 a_27_47.n1 a_27_47.n0 152
R271 a_27_47.n2 a_27_47.n1 2.50485
R272 a_27_47.n1 a_27_47.t0 421.021
R273 a_27_47.n2 a_27_47.n4 10.8376
R274 a_27_47.n4 a_27_47.n5 167.321
R275 a_27_47.n5 a_27_47.t2 199.762
R276 a_27_47.n5 a_27_47.t4 337.142
R277 a_27_47.n4 a_27_47.n3 170.81
R278 a_27_47.n3 a_27_47.t3 141.923
R279 a_27_47.n3 a_27_47.t6 530.01
R280 a_27_47.n0 a_27_47.t5 227.826
R281 a_27_47.n0 a_27_47.t7 263.173
C0 CLK VGND 0.00473515f
C1 CLK VNB 0.0445973f
C2 CLK VPB 0.0190782f
C3 CLK VPWR 0.00479017f
C4 CLK a_193_47.n2 0.00175f
C5 CLK a_27_47.n4 0.23695f
C6 CLK.n0 VGND 0.00564336f
C7 CLK.n0 VNB 0.0531512f
C8 CLK.n0 VPB 0.0227374f
C9 CLK.n0 VPWR 0.00570894f
C10 CLK.n1 VGND 0.00167703f
C11 CLK.n1 VNB 0.0157949f
C12 CLK.n1 VPB 0.00675684f
C13 CLK.n1 VPWR 0.00169652f
C14 CLK.t0 VGND 0.0020662f
C15 CLK.t0 VNB 0.0194603f
C16 CLK.t0 VPB 0.00832485f
C17 CLK.t0 VPWR 0.00209022f
C18 CLK.t1 VGND 0.00308826f
C19 CLK.t1 VNB 0.0290864f
C20 CLK.t1 VPB 0.0124428f
C21 CLK.t1 VPWR 0.00312415f
C22 D VGND 0.0179933f
C23 D VNB 0.0432127f
C24 D VPB 0.0473018f
C25 D VPWR 0.0282674f
C26 D a_193_47.n2 0.21857f
C27 D a_27_47.n4 0.13285f
C28 D a_448_47.n0 0.15567f
C29 D.n0 VGND 0.0207635f
C30 D.n0 VNB 0.0498656f
C31 D.n0 VPB 0.0545842f
C32 D.n0 VPWR 0.0326193f
C33 D.t0 VGND 0.00722228f
C34 D.t0 VNB 0.017345f
C35 D.t0 VPB 0.0189863f
C36 D.t0 VPWR 0.0113462f
C37 D.t1 VGND 0.00656091f
C38 D.t1 VNB 0.0157567f
C39 D.t1 VPB 0.0172477f
C40 D.t1 VPWR 0.0103071f
C41 Q VGND 0.0387933f
C42 Q VNB 0.00935669f
C43 Q VPB 0.00231826f
C44 Q VPWR 0.0595739f
C45 Q a_1283_21.n4 0.10021f
C46 Q.n0 VGND 0.0104857f
C47 Q.n0 VNB 0.00252909f
C48 Q.n0 VPB 0.000626618f
C49 Q.n0 VPWR 0.0161027f
C50 Q.n1 VGND 0.0141563f
C51 Q.n1 VNB 0.00341441f
C52 Q.n1 VPB 0.00084597f
C53 Q.n1 VPWR 0.0217395f
C54 Q.n2 VGND 0.0161485f
C55 Q.n2 VNB 0.00389492f
C56 Q.n2 VPB 0.000965022f
C57 Q.n2 VPWR 0.0247989f
C58 Q.n3 VGND 0.00507854f
C59 Q.n3 VNB 0.00122491f
C60 Q.n3 VPB 0.000303489f
C61 Q.n3 VPWR 0.00779899f
C62 Q.t0 VGND 0.00524286f
C63 Q.t0 VNB 0.00126454f
C64 Q.t0 VPB 0.000313309f
C65 Q.t0 VPWR 0.00805133f
C66 Q.t1 VGND 0.00524286f
C67 Q.t1 VNB 0.00126454f
C68 Q.t1 VPB 0.000313309f
C69 Q.t1 VPWR 0.00805133f
C70 Q.t2 VGND 0.00806594f
C71 Q.t2 VNB 0.00194545f
C72 Q.t2 VPB 0.000482014f
C73 Q.t2 VPWR 0.0123867f
C74 Q.t3 VGND 0.00806594f
C75 Q.t3 VNB 0.00194545f
C76 Q.t3 VPB 0.000482014f
C77 Q.t3 VPWR 0.0123867f
C78 RESET_B VGND 0.0718308f
C79 RESET_B VNB 0.04676f
C80 RESET_B VPB 0.0339342f
C81 RESET_B VPWR 0.0169597f
C82 RESET_B a_1108_47.n2 0.2366f
C83 RESET_B a_1283_21.n4 0.28121f
C84 RESET_B a_1462_47.t1 0.00309f
C85 RESET_B a_193_47.n2 0.02826f
C86 RESET_B a_27_47.n4 0.29684f
C87 RESET_B a_543_47.n3 0.15392f
C88 RESET_B a_639_47.t0 0.00176f
C89 RESET_B a_651_413.n0 0.01386f
C90 RESET_B a_761_289.n2 0.1691f
C91 RESET_B a_805_47.t1 0.00396f
C92 RESET_B.n0 VGND 0.00985544f
C93 RESET_B.n0 VNB 0.00641563f
C94 RESET_B.n0 VPB 0.00465589f
C95 RESET_B.n0 VPWR 0.00232694f
C96 RESET_B.n1 VGND 0.00910364f
C97 RESET_B.n1 VNB 0.00592623f
C98 RESET_B.n1 VPB 0.00430073f
C99 RESET_B.n1 VPWR 0.00214943f
C100 RESET_B.n2 VGND 0.028365f
C101 RESET_B.n2 VNB 0.0184649f
C102 RESET_B.n2 VPB 0.0134002f
C103 RESET_B.n2 VPWR 0.00669717f
C104 RESET_B.n3 VGND 0.00612501f
C105 RESET_B.n3 VNB 0.00398722f
C106 RESET_B.n3 VPB 0.00289357f
C107 RESET_B.n3 VPWR 0.00144616f
C108 RESET_B.n4 VGND 0.00470059f
C109 RESET_B.n4 VNB 0.00305996f
C110 RESET_B.n4 VPB 0.00222065f
C111 RESET_B.n4 VPWR 0.00110984f
C112 RESET_B.n5 VGND 0.0111644f
C113 RESET_B.n5 VNB 0.00726771f
C114 RESET_B.n5 VPB 0.00527425f
C115 RESET_B.n5 VPWR 0.00263598f
C116 RESET_B.n6 VGND 0.0296285f
C117 RESET_B.n6 VNB 0.0192874f
C118 RESET_B.n6 VPB 0.0139971f
C119 RESET_B.n6 VPWR 0.00699549f
C120 RESET_B.n7 VGND 0.0332362f
C121 RESET_B.n7 VNB 0.0216359f
C122 RESET_B.n7 VPB 0.0157014f
C123 RESET_B.n7 VPWR 0.00784731f
C124 RESET_B.n8 VGND 0.0415848f
C125 RESET_B.n8 VNB 0.0270706f
C126 RESET_B.n8 VPB 0.0196454f
C127 RESET_B.n8 VPWR 0.00981845f
C128 RESET_B.t0 VGND 0.00915806f
C129 RESET_B.t0 VNB 0.00596166f
C130 RESET_B.t0 VPB 0.00432644f
C131 RESET_B.t0 VPWR 0.00216228f
C132 RESET_B.t1 VGND 0.00713044f
C133 RESET_B.t1 VNB 0.00464173f
C134 RESET_B.t1 VPB 0.00336855f
C135 RESET_B.t1 VPWR 0.00168355f
C136 RESET_B.t2 VGND 0.0145414f
C137 RESET_B.t2 VNB 0.00946608f
C138 RESET_B.t2 VPB 0.00686963f
C139 RESET_B.t2 VPWR 0.00343333f
C140 RESET_B.t3 VGND 0.0167058f
C141 RESET_B.t3 VNB 0.010875f
C142 RESET_B.t3 VPB 0.0078921f
C143 RESET_B.t3 VPWR 0.00394434f
C144 VGND VNB 1.08184f
C145 VGND VPB 0.01307f
C146 VGND VPWR 0.07197f
C147 VGND a_1108_47.n0 0.0169649f
C148 VGND a_1108_47.n1 0.00718045f
C149 VGND a_1108_47.n2 0.0792907f
C150 VGND a_1108_47.n3 0.0198697f
C151 VGND a_1108_47.t0 0.00341598f
C152 VGND a_1108_47.t1 0.00300931f
C153 VGND a_1108_47.t2 0.00256198f
C154 VGND a_1108_47.t3 0.00275176f
C155 VGND a_1108_47.t4 0.00893409f
C156 VGND a_1108_47.t5 0.00499123f
C157 VGND a_1217_47.t0 0.000567358f
C158 VGND a_1217_47.t1 0.000502642f
C159 VGND a_1283_21.n0 0.0314777f
C160 VGND a_1283_21.n1 0.0187124f
C161 VGND a_1283_21.n2 0.0238565f
C162 VGND a_1283_21.n3 0.012852f
C163 VGND a_1283_21.n4 0.0552583f
C164 VGND a_1283_21.n5 0.0504559f
C165 VGND a_1283_21.t0 0.0101171f
C166 VGND a_1283_21.t1 0.00301118f
C167 VGND a_1283_21.t2 0.00301118f
C168 VGND a_1283_21.t3 0.00657203f
C169 VGND a_1283_21.t4 0.00657203f
C170 VGND a_1283_21.t5 0.00628028f
C171 VGND a_1283_21.t6 0.0111525f
C172 VGND a_1283_21.t7 0.0111525f
C173 VGND a_1283_21.t8 0.0110584f
C174 VGND a_1462_47.t0 0.001275f
C175 VGND a_1462_47.t1 0.001275f
C176 VGND a_193_47.n0 0.00861941f
C177 VGND a_193_47.n1 0.0101836f
C178 VGND a_193_47.n2 0.0177292f
C179 VGND a_193_47.n3 0.0117685f
C180 VGND a_193_47.t0 0.00338611f
C181 VGND a_193_47.t1 0.00348039f
C182 VGND a_193_47.t2 0.00379825f
C183 VGND a_193_47.t3 0.00290752f
C184 VGND a_193_47.t4 0.00247721f
C185 VGND a_193_47.t5 0.0025798f
C186 VGND a_27_47.n0 0.0148276f
C187 VGND a_27_47.n1 0.027837f
C188 VGND a_27_47.n2 0.0223668f
C189 VGND a_27_47.n3 0.0188049f
C190 VGND a_27_47.n4 0.0938578f
C191 VGND a_27_47.n5 0.0177675f
C192 VGND a_27_47.t0 0.0140535f
C193 VGND a_27_47.t1 0.0100048f
C194 VGND a_27_47.t2 0.00425379f
C195 VGND a_27_47.t3 0.00330533f
C196 VGND a_27_47.t4 0.0071535f
C197 VGND a_27_47.t5 0.00503807f
C198 VGND a_27_47.t6 0.0108809f
C199 VGND a_27_47.t7 0.0068885f
C200 VGND a_448_47.n0 0.0391217f
C201 VGND a_448_47.n1 0.0187136f
C202 VGND a_448_47.t0 0.00332237f
C203 VGND a_448_47.t1 0.00309182f
C204 VGND a_448_47.t2 0.00256296f
C205 VGND a_448_47.t3 0.000927493f
C206 VGND a_543_47.n0 0.00856503f
C207 VGND a_543_47.n1 0.00841062f
C208 VGND a_543_47.n2 0.0213684f
C209 VGND a_543_47.n3 0.0610412f
C210 VGND a_543_47.t0 0.00227132f
C211 VGND a_543_47.t1 0.00332587f
C212 VGND a_543_47.t2 0.00271169f
C213 VGND a_543_47.t3 0.00187732f
C214 VGND a_543_47.t4 0.00548214f
C215 VGND a_543_47.t5 0.0100664f
C216 VGND a_639_47.t0 0.00494426f
C217 VGND a_639_47.t1 0.00460574f
C218 VGND a_761_289.n0 0.00777675f
C219 VGND a_761_289.n1 0.00760633f
C220 VGND a_761_289.n2 0.0310817f
C221 VGND a_761_289.n3 0.0124171f
C222 VGND a_761_289.t0 0.00178947f
C223 VGND a_761_289.t1 0.00437322f
C224 VGND a_761_289.t2 0.00318319f
C225 VGND a_761_289.t3 0.00208772f
C226 VGND a_761_289.t4 0.00497415f
C227 VGND a_761_289.t5 0.00307031f
C228 VGND a_805_47.t0 0.002895f
C229 VGND a_805_47.t1 0.002895f
C230 VNB VPB 1.9337f
C231 VNB VPWR 0.86408f
C232 VNB a_1108_47.n0 0.0115783f
C233 VNB a_1108_47.n1 0.00490056f
C234 VNB a_1108_47.n2 0.0541148f
C235 VNB a_1108_47.n3 0.0135608f
C236 VNB a_1108_47.t0 0.00233136f
C237 VNB a_1108_47.t1 0.00205381f
C238 VNB a_1108_47.t2 0.00174852f
C239 VNB a_1108_47.t3 0.00187804f
C240 VNB a_1108_47.t4 0.00609739f
C241 VNB a_1108_47.t5 0.00340645f
C242 VNB a_1283_21.n0 0.0343073f
C243 VNB a_1283_21.n1 0.0203944f
C244 VNB a_1283_21.n2 0.026001f
C245 VNB a_1283_21.n3 0.0140073f
C246 VNB a_1283_21.n4 0.0602255f
C247 VNB a_1283_21.n5 0.0549914f
C248 VNB a_1283_21.t0 0.0110265f
C249 VNB a_1283_21.t1 0.00328186f
C250 VNB a_1283_21.t2 0.00328186f
C251 VNB a_1283_21.t3 0.00716279f
C252 VNB a_1283_21.t4 0.00716279f
C253 VNB a_1283_21.t5 0.00684482f
C254 VNB a_1283_21.t6 0.012155f
C255 VNB a_1283_21.t7 0.012155f
C256 VNB a_1283_21.t8 0.0120524f
C257 VNB a_193_47.n0 0.0250675f
C258 VNB a_193_47.n1 0.0296167f
C259 VNB a_193_47.n2 0.051561f
C260 VNB a_193_47.n3 0.0342259f
C261 VNB a_193_47.t0 0.00984769f
C262 VNB a_193_47.t1 0.0101219f
C263 VNB a_193_47.t2 0.0110463f
C264 VNB a_193_47.t3 0.00845584f
C265 VNB a_193_47.t4 0.00720439f
C266 VNB a_193_47.t5 0.00750272f
C267 VNB a_27_47.n0 0.0226452f
C268 VNB a_27_47.n1 0.0425136f
C269 VNB a_27_47.n2 0.0341593f
C270 VNB a_27_47.n3 0.0287194f
C271 VNB a_27_47.n4 0.143343f
C272 VNB a_27_47.n5 0.0271352f
C273 VNB a_27_47.t0 0.021463f
C274 VNB a_27_47.t1 0.0152797f
C275 VNB a_27_47.t2 0.00649653f
C276 VNB a_27_47.t3 0.00504801f
C277 VNB a_27_47.t4 0.0109251f
C278 VNB a_27_47.t5 0.00769431f
C279 VNB a_27_47.t6 0.0166176f
C280 VNB a_27_47.t7 0.0105203f
C281 VNB a_448_47.n0 0.00682061f
C282 VNB a_448_47.n1 0.00326259f
C283 VNB a_448_47.t0 0.000579231f
C284 VNB a_448_47.t1 0.000539038f
C285 VNB a_448_47.t2 0.000446834f
C286 VNB a_448_47.t3 0.000161702f
C287 VNB a_543_47.n0 0.00840621f
C288 VNB a_543_47.n1 0.00825467f
C289 VNB a_543_47.n2 0.0209722f
C290 VNB a_543_47.n3 0.0599093f
C291 VNB a_543_47.t0 0.00222921f
C292 VNB a_543_47.t1 0.0032642f
C293 VNB a_543_47.t2 0.00266141f
C294 VNB a_543_47.t3 0.00184251f
C295 VNB a_543_47.t4 0.00538049f
C296 VNB a_543_47.t5 0.00987973f
C297 VNB a_761_289.n0 0.00843572f
C298 VNB a_761_289.n1 0.00825086f
C299 VNB a_761_289.n2 0.0337155f
C300 VNB a_761_289.n3 0.0134693f
C301 VNB a_761_289.t0 0.0019411f
C302 VNB a_761_289.t1 0.00474379f
C303 VNB a_761_289.t2 0.00345292f
C304 VNB a_761_289.t3 0.00226462f
C305 VNB a_761_289.t4 0.00539564f
C306 VNB a_761_289.t5 0.00333048f
C307 VPB VPWR 0.26872f
C308 VPB a_1108_47.n0 0.0132f
C309 VPB a_1108_47.n1 0.00558694f
C310 VPB a_1108_47.n2 0.0616942f
C311 VPB a_1108_47.n3 0.0154601f
C312 VPB a_1108_47.t0 0.00265789f
C313 VPB a_1108_47.t1 0.00234147f
C314 VPB a_1108_47.t2 0.00199341f
C315 VPB a_1108_47.t3 0.00214108f
C316 VPB a_1108_47.t4 0.0069514f
C317 VPB a_1108_47.t5 0.00388356f
C318 VPB a_1283_21.n0 0.020588f
C319 VPB a_1283_21.n1 0.0122388f
C320 VPB a_1283_21.n2 0.0156033f
C321 VPB a_1283_21.n3 0.00840586f
C322 VPB a_1283_21.n4 0.0361416f
C323 VPB a_1283_21.n5 0.0330007f
C324 VPB a_1283_21.t0 0.00661707f
C325 VPB a_1283_21.t1 0.00196946f
C326 VPB a_1283_21.t2 0.00196946f
C327 VPB a_1283_21.t3 0.00429843f
C328 VPB a_1283_21.t4 0.00429843f
C329 VPB a_1283_21.t5 0.00410761f
C330 VPB a_1283_21.t6 0.0072943f
C331 VPB a_1283_21.t7 0.0072943f
C332 VPB a_1283_21.t8 0.00723271f
C333 VPB a_193_47.n0 0.0230727f
C334 VPB a_193_47.n1 0.0272598f
C335 VPB a_193_47.n2 0.0474579f
C336 VPB a_193_47.n3 0.0315023f
C337 VPB a_193_47.t0 0.00906403f
C338 VPB a_193_47.t1 0.0093164f
C339 VPB a_193_47.t2 0.0101672f
C340 VPB a_193_47.t3 0.00778294f
C341 VPB a_193_47.t4 0.00663107f
C342 VPB a_193_47.t5 0.00690567f
C343 VPB a_27_47.n0 0.0151962f
C344 VPB a_27_47.n1 0.028529f
C345 VPB a_27_47.n2 0.0229228f
C346 VPB a_27_47.n3 0.0192724f
C347 VPB a_27_47.n4 0.0961911f
C348 VPB a_27_47.n5 0.0182092f
C349 VPB a_27_47.t0 0.0144029f
C350 VPB a_27_47.t1 0.0102535f
C351 VPB a_27_47.t2 0.00435954f
C352 VPB a_27_47.t3 0.0033875f
C353 VPB a_27_47.t4 0.00733134f
C354 VPB a_27_47.t5 0.00516332f
C355 VPB a_27_47.t6 0.0111514f
C356 VPB a_27_47.t7 0.00705975f
C357 VPB a_448_47.n0 0.00890548f
C358 VPB a_448_47.n1 0.00425987f
C359 VPB a_448_47.t0 0.000756287f
C360 VPB a_448_47.t1 0.000703808f
C361 VPB a_448_47.t2 0.00058342f
C362 VPB a_448_47.t3 0.00021113f
C363 VPB a_543_47.n0 0.00657642f
C364 VPB a_543_47.n1 0.00645787f
C365 VPB a_543_47.n2 0.0164072f
C366 VPB a_543_47.n3 0.0468688f
C367 VPB a_543_47.t0 0.00174397f
C368 VPB a_543_47.t1 0.00255368f
C369 VPB a_543_47.t2 0.0020821f
C370 VPB a_543_47.t3 0.00144145f
C371 VPB a_543_47.t4 0.00420932f
C372 VPB a_543_47.t5 0.0077292f
C373 VPB a_651_413.n0 0.00787372f
C374 VPB a_651_413.t0 0.00248942f
C375 VPB a_651_413.t1 0.000809808f
C376 VPB a_651_413.t2 0.00706705f
C377 VPB a_761_289.n0 0.010112f
C378 VPB a_761_289.n1 0.00989036f
C379 VPB a_761_289.n2 0.040415f
C380 VPB a_761_289.n3 0.0161458f
C381 VPB a_761_289.t0 0.00232681f
C382 VPB a_761_289.t1 0.00568641f
C383 VPB a_761_289.t2 0.00413904f
C384 VPB a_761_289.t3 0.00271462f
C385 VPB a_761_289.t4 0.00646779f
C386 VPB a_761_289.t5 0.00399227f
C387 VPWR a_1108_47.n0 0.0200704f
C388 VPWR a_1108_47.n1 0.00849488f
C389 VPWR a_1108_47.n2 0.0938054f
C390 VPWR a_1108_47.n3 0.0235069f
C391 VPWR a_1108_47.t0 0.0040413f
C392 VPWR a_1108_47.t1 0.00356019f
C393 VPWR a_1108_47.t2 0.00303097f
C394 VPWR a_1108_47.t3 0.00325548f
C395 VPWR a_1108_47.t4 0.0105695f
C396 VPWR a_1108_47.t5 0.00590491f
C397 VPWR a_1283_21.n0 0.0285663f
C398 VPWR a_1283_21.n1 0.0169816f
C399 VPWR a_1283_21.n2 0.02165f
C400 VPWR a_1283_21.n3 0.0116633f
C401 VPWR a_1283_21.n4 0.0501474f
C402 VPWR a_1283_21.n5 0.0457892f
C403 VPWR a_1283_21.t0 0.00918135f
C404 VPWR a_1283_21.t1 0.00273268f
C405 VPWR a_1283_21.t2 0.00273268f
C406 VPWR a_1283_21.t3 0.00596418f
C407 VPWR a_1283_21.t4 0.00596418f
C408 VPWR a_1283_21.t5 0.00569941f
C409 VPWR a_1283_21.t6 0.010121f
C410 VPWR a_1283_21.t7 0.010121f
C411 VPWR a_1283_21.t8 0.0100356f
C412 VPWR a_193_47.n0 0.051477f
C413 VPWR a_193_47.n1 0.0608188f
C414 VPWR a_193_47.n2 0.105882f
C415 VPWR a_193_47.n3 0.070284f
C416 VPWR a_193_47.t0 0.0202226f
C417 VPWR a_193_47.t1 0.0207856f
C418 VPWR a_193_47.t2 0.0226839f
C419 VPWR a_193_47.t3 0.0173643f
C420 VPWR a_193_47.t4 0.0147944f
C421 VPWR a_193_47.t5 0.0154071f
C422 VPWR a_27_47.n0 0.00894881f
C423 VPWR a_27_47.n1 0.0168003f
C424 VPWR a_27_47.n2 0.0134989f
C425 VPWR a_27_47.n3 0.0113492f
C426 VPWR a_27_47.n4 0.0566455f
C427 VPWR a_27_47.n5 0.0107231f
C428 VPWR a_27_47.t0 0.00848166f
C429 VPWR a_27_47.t1 0.00603814f
C430 VPWR a_27_47.t2 0.00256727f
C431 VPWR a_27_47.t3 0.00199485f
C432 VPWR a_27_47.t4 0.00431732f
C433 VPWR a_27_47.t5 0.0030406f
C434 VPWR a_27_47.t6 0.00656687f
C435 VPWR a_27_47.t7 0.00415738f
C436 VPWR a_448_47.n0 0.0399649f
C437 VPWR a_448_47.n1 0.0191169f
C438 VPWR a_448_47.t0 0.00339397f
C439 VPWR a_448_47.t1 0.00315846f
C440 VPWR a_448_47.t2 0.0026182f
C441 VPWR a_448_47.t3 0.000947484f
C442 VPWR a_543_47.n0 0.00696593f
C443 VPWR a_543_47.n1 0.00684035f
C444 VPWR a_543_47.n2 0.0173789f
C445 VPWR a_543_47.n3 0.0496447f
C446 VPWR a_543_47.t0 0.00184727f
C447 VPWR a_543_47.t1 0.00270493f
C448 VPWR a_543_47.t2 0.00220541f
C449 VPWR a_543_47.t3 0.00152682f
C450 VPWR a_543_47.t4 0.00445862f
C451 VPWR a_543_47.t5 0.00818698f
C452 VPWR a_651_413.n0 0.056955f
C453 VPWR a_651_413.t0 0.0180073f
C454 VPWR a_651_413.t1 0.00585779f
C455 VPWR a_651_413.t2 0.0511199f
C456 VPWR a_761_289.n0 0.0109009f
C457 VPWR a_761_289.n1 0.0106621f
C458 VPWR a_761_289.n2 0.0435684f
C459 VPWR a_761_289.n3 0.0174055f
C460 VPWR a_761_289.t0 0.00250836f
C461 VPWR a_761_289.t1 0.00613009f
C462 VPWR a_761_289.t2 0.00446199f
C463 VPWR a_761_289.t3 0.00292642f
C464 VPWR a_761_289.t4 0.00697244f
C465 VPWR a_761_289.t5 0.00430377f
C466 a_1108_47.n2 a_1217_47.t0 0.00742f
C467 a_1108_47.n2 a_1270_413.t1 0.00645f
C468 a_1108_47.n2 a_1283_21.n4 0.23581f
C469 a_1108_47.n2 a_193_47.n2 0.12563f
C470 a_1108_47.n2 a_27_47.n4 0.10236f
C471 a_1108_47.n2 a_761_289.n2 0.05116f
C472 a_1283_21.n4 a_1462_47.t1 0.00806f
C473 a_1283_21.n4 a_193_47.n2 0.04251f
C474 a_1283_21.n4 a_27_47.n4 0.04359f
C475 a_193_47.n2 a_27_47.n4 0.91594f
C476 a_193_47.n2 a_448_47.n0 0.06541f
C477 a_193_47.n2 a_543_47.n3 0.22983f
C478 a_193_47.n2 a_651_413.n0 0.03462f
C479 a_193_47.n2 a_761_289.n2 0.1869f
C480 a_27_47.n4 a_448_47.n0 0.09332f
C481 a_27_47.n4 a_543_47.n3 0.11856f
C482 a_27_47.n4 a_639_47.t0 0.00188f
C483 a_27_47.n4 a_761_289.n2 0.07135f
C484 a_448_47.n0 a_543_47.n3 0.04983f
C485 a_543_47.n3 a_639_47.t0 0.01379f
C486 a_543_47.n3 a_651_413.n0 0.0574f
C487 a_543_47.n3 a_761_289.n2 0.21097f
C488 a_543_47.n3 a_805_47.t1 0.00171f
C489 a_651_413.n0 a_761_289.n2 0.09962f
.ends
