* sky130_fd_sc_hd__dfxtp_1 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 Q.t0 a_1059_315.t2 VGND.t2 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0
X1 a_891_413.t2 a_193_47.t2 a_634_159.t1 VNB.t9 sky130_fd_pr__special_nfet_01v8 ad=0.0684 pd=0.74 as=0.0989 ps=0.995 w=0.36 l=0.15 nrd=0 nrs=0
X2 a_561_413.t1 a_27_47.t6 a_466_413.t3 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.07665 pd=0.785 as=0.06825 ps=0.745 w=0.42 l=0.15 nrd=0 nrs=0
X3 VPWR.t0 CLK.t1 a_27_47.t0 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X4 Q.t1 a_1059_315.t4 VPWR.t3 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0
X5 a_381_47.t2 D.t1 VPWR.t1 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.05775 pd=0.695 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X6 VGND.t0 a_634_159.t4 a_592_47.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.0696 ps=0.765 w=0.42 l=0.15 nrd=0 nrs=0
X7 VPWR.t2 a_891_413.t5 a_1059_315.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.27 ps=2.54 w=1 l=0.15 nrd=0 nrs=0
X8 a_466_413.t2 a_193_47.t5 a_381_47.t1 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.06825 pd=0.745 as=0.05775 ps=0.695 w=0.42 l=0.15 nrd=0 nrs=0
X9 VPWR.t7 a_634_159.t5 a_561_413.t0 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.17887 pd=1.26 as=0.07665 ps=0.785 w=0.42 l=0.15 nrd=0 nrs=0
X10 a_634_159.t3 a_466_413.t4 VGND.t7 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.0989 pd=0.995 as=0.12095 ps=1.085 w=0.64 l=0.15 nrd=0 nrs=0
X11 a_634_159.t2 a_466_413.t5 VPWR.t5 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.1095 pd=1.075 as=0.17887 ps=1.26 w=0.75 l=0.15 nrd=0 nrs=0
X12 a_975_413.t1 a_193_47.t4 a_891_413.t3 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.0882 pd=0.84 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X13 VGND.t3 a_1059_315.t3 a_1017_47.t0 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15 nrd=0 nrs=0
X14 a_193_47.t1 a_27_47.t5 VGND.t6 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X15 a_891_413.t1 a_27_47.t4 a_634_159.t0 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1095 ps=1.075 w=0.42 l=0.15 nrd=0 nrs=0
X16 a_592_47.t1 a_193_47.t3 a_466_413.t1 VNB.t8 sky130_fd_pr__special_nfet_01v8 ad=0.0696 pd=0.765 as=0.0621 ps=0.705 w=0.36 l=0.15 nrd=0 nrs=0
X17 VPWR.t4 a_1059_315.t5 a_975_413.t0 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0882 ps=0.84 w=0.42 l=0.15 nrd=0 nrs=0
X18 a_1017_47.t1 a_27_47.t2 a_891_413.t0 VNB.t4 sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0684 ps=0.74 w=0.36 l=0.15 nrd=0 nrs=0
X19 a_193_47.t0 a_27_47.t7 VPWR.t6 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0
X20 a_466_413.t0 a_27_47.t3 a_381_47.t0 VNB.t5 sky130_fd_pr__special_nfet_01v8 ad=0.0621 pd=0.705 as=0.0813 ps=0.83 w=0.36 l=0.15 nrd=0 nrs=0
X21 VGND.t4 a_891_413.t4 a_1059_315.t1 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0
X22 a_381_47.t3 D.t0 VGND.t5 VNB.t11 sky130_fd_pr__nfet_01v8 ad=0.0813 pd=0.83 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X23 VGND.t1 CLK.t0 a_27_47.t1 VNB.t10 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
R0 Q.n0 Q.t1 319.399
R1 Q.n0 Q.t0 129.078
R2 Q Q.n0 5.84085
R3 VGND.n6 VGND.t3 251
R4 VGND.n22 VGND.t5 243.028
R5 VGND.n8 VGND.n7 226.281
R6 VGND.n25 VGND.n24 199.739
R7 VGND.n16 VGND.n4 199.53
R8 VGND.n4 VGND.t7 74.8666
R9 VGND.n4 VGND.t0 40.0005
R10 VGND.n24 VGND.t6 38.5719
R11 VGND.n24 VGND.t1 38.5719
R12 VGND.n11 VGND.n10 34.6358
R13 VGND.n12 VGND.n11 34.6358
R14 VGND.n12 VGND.n3 34.6358
R15 VGND.n18 VGND.n17 34.6358
R16 VGND.n18 VGND.n1 34.6358
R17 VGND.n17 VGND.n16 30.8711
R18 VGND.n22 VGND.n1 27.4829
R19 VGND.n7 VGND.t2 24.9236
R20 VGND.n7 VGND.t4 24.9236
R21 VGND.n23 VGND.n22 22.9652
R22 VGND.n25 VGND.n23 22.9652
R23 VGND.n10 VGND.n6 22.2123
R24 VGND.n16 VGND.n3 10.5417
R25 VGND.n23 VGND.n0 9.3005
R26 VGND.n22 VGND.n21 9.3005
R27 VGND.n10 VGND.n9 9.3005
R28 VGND.n11 VGND.n5 9.3005
R29 VGND.n13 VGND.n12 9.3005
R30 VGND.n14 VGND.n3 9.3005
R31 VGND.n16 VGND.n15 9.3005
R32 VGND.n17 VGND.n2 9.3005
R33 VGND.n19 VGND.n18 9.3005
R34 VGND.n20 VGND.n1 9.3005
R35 VGND.n8 VGND.n6 7.13885
R36 VGND.n26 VGND.n25 7.12063
R37 VGND.n9 VGND.n8 0.49211
R38 VGND.n26 VGND.n0 0.148519
R39 VGND.n9 VGND.n5 0.120292
R40 VGND.n13 VGND.n5 0.120292
R41 VGND.n14 VGND.n13 0.120292
R42 VGND.n15 VGND.n14 0.120292
R43 VGND.n15 VGND.n2 0.120292
R44 VGND.n19 VGND.n2 0.120292
R45 VGND.n20 VGND.n19 0.120292
R46 VGND.n21 VGND.n20 0.120292
R47 VGND.n21 VGND.n0 0.120292
R48 VGND VGND.n26 0.114842
R49 VPWR.n10 VPWR.t4 667.734
R50 VPWR.n24 VPWR.t1 666.677
R51 VPWR.n26 VPWR.n1 604.394
R52 VPWR.n9 VPWR.n8 341.527
R53 VPWR.n17 VPWR.n5 320.976
R54 VPWR.n5 VPWR.t7 113.98
R55 VPWR.n1 VPWR.t6 41.5552
R56 VPWR.n1 VPWR.t0 41.5552
R57 VPWR.n5 VPWR.t5 35.4605
R58 VPWR.n12 VPWR.n11 34.6358
R59 VPWR.n12 VPWR.n6 34.6358
R60 VPWR.n16 VPWR.n6 34.6358
R61 VPWR.n19 VPWR.n18 34.6358
R62 VPWR.n19 VPWR.n3 34.6358
R63 VPWR.n23 VPWR.n3 34.6358
R64 VPWR.n24 VPWR.n23 27.4829
R65 VPWR.n8 VPWR.t3 26.5955
R66 VPWR.n8 VPWR.t2 26.5955
R67 VPWR.n26 VPWR.n25 22.9652
R68 VPWR.n25 VPWR.n24 21.8358
R69 VPWR.n18 VPWR.n17 18.4476
R70 VPWR.n17 VPWR.n16 16.1887
R71 VPWR.n11 VPWR.n10 15.0593
R72 VPWR.n11 VPWR.n7 9.3005
R73 VPWR.n13 VPWR.n12 9.3005
R74 VPWR.n14 VPWR.n6 9.3005
R75 VPWR.n16 VPWR.n15 9.3005
R76 VPWR.n18 VPWR.n4 9.3005
R77 VPWR.n20 VPWR.n19 9.3005
R78 VPWR.n21 VPWR.n3 9.3005
R79 VPWR.n23 VPWR.n22 9.3005
R80 VPWR.n24 VPWR.n2 9.3005
R81 VPWR.n25 VPWR.n0 9.3005
R82 VPWR.n27 VPWR.n26 7.12063
R83 VPWR.n10 VPWR.n9 7.07813
R84 VPWR.n9 VPWR.n7 0.524467
R85 VPWR.n27 VPWR.n0 0.148519
R86 VPWR.n13 VPWR.n7 0.120292
R87 VPWR.n14 VPWR.n13 0.120292
R88 VPWR.n15 VPWR.n14 0.120292
R89 VPWR.n15 VPWR.n4 0.120292
R90 VPWR.n20 VPWR.n4 0.120292
R91 VPWR.n21 VPWR.n20 0.120292
R92 VPWR.n22 VPWR.n21 0.120292
R93 VPWR.n22 VPWR.n2 0.120292
R94 VPWR.n2 VPWR.n0 0.120292
R95 VPWR VPWR.n27 0.114842
R96 D.n0 D.t0 302.731
R97 D.n0 D.t1 212.757
R98 D D.n0 170.058
R99 CLK.n0 CLK.t1 294.557
R100 CLK.n0 CLK.t0 211.01
R101 CLK CLK.n0 153.97
R102 VPB.t2 VPB.t0 621.495
R103 VPB.t4 VPB.t11 556.386
R104 VPB.t6 VPB.t3 390.654
R105 VPB.t7 VPB.t2 337.384
R106 VPB.t9 VPB.t6 304.829
R107 VPB.t3 VPB.t5 281.154
R108 VPB.t8 VPB.t9 281.154
R109 VPB.t11 VPB.t8 251.559
R110 VPB.t0 VPB.t1 248.599
R111 VPB.t5 VPB.t7 248.599
R112 VPB.t10 VPB.t4 248.599
R113 VPB VPB.t10 142.056
R114 VNB.t2 VNB.t3 2691.26
R115 VNB.t6 VNB.t11 2677.02
R116 VNB.t0 VNB.t7 1694.5
R117 VNB.t11 VNB.t5 1594.82
R118 VNB.t9 VNB.t4 1509.39
R119 VNB.t7 VNB.t9 1438.19
R120 VNB.t8 VNB.t0 1409.71
R121 VNB.t5 VNB.t8 1409.71
R122 VNB.t4 VNB.t2 1352.75
R123 VNB.t3 VNB.t1 1196.12
R124 VNB.t10 VNB.t6 1196.12
R125 VNB VNB.t10 683.495
R126 a_1017_47.t1 a_1017_47.t0 93.0601
R127 a_592_47.t1 a_592_47.t0 99.7268
R128 a_975_413.t0 a_975_413.t1 197
R129 a_561_413.t0 a_561_413.t1 171.202
R130 a_381_47.n0 a_381_47.t3 31.3935
R131 a_381_47.t0 a_381_47.n0 90.0005
R132 a_381_47.n0 a_381_47.n1 896.306
R133 a_381_47.n1 a_381_47.t2 63.3219
R134 a_381_47.n1 a_381_47.t1 65.6672
R135 a_891_413.n0 a_891_413.t2 50.0005
R136 a_891_413.t0 a_891_413.n0 76.6672
R137 a_891_413.n0 a_891_413.n2 258.788
R138 a_891_413.n2 a_891_413.n3 250.916
R139 a_891_413.n3 a_891_413.t4 141.242
R140 a_891_413.n3 a_891_413.t5 212.081
R141 a_891_413.n2 a_891_413.n1 696.059
R142 a_891_413.n1 a_891_413.t1 63.3219
R143 a_891_413.n1 a_891_413.t3 63.3219
R144 a_1059_315.t1 a_1059_315.n3 149.642
R145 a_1059_315.n3 a_1059_315.n0 173.916
R146 a_1059_315.n2 a_1059_315.n1 173.788
R147 a_1059_315.n3 a_1059_315.n2 16.6232
R148 a_1059_315.n2 a_1059_315.t0 226.315
R149 a_1059_315.n1 a_1059_315.t3 382.745
R150 a_1059_315.n1 a_1059_315.t5 138.53
R151 a_1059_315.n0 a_1059_315.t2 169.237
R152 a_1059_315.n0 a_1059_315.t4 241.536
R153 a_466_413.t0 a_466_413.n0 45.0005
R154 a_466_413.n0 a_466_413.t1 70.0005
R155 a_466_413.n0 a_466_413.n3 298.361
R156 a_466_413.n3 a_466_413.n1 168.738
R157 a_466_413.n3 a_466_413.n2 695.683
R158 a_466_413.n2 a_466_413.t2 79.7386
R159 a_466_413.n2 a_466_413.t3 72.7029
R160 a_466_413.n1 a_466_413.t4 230.484
R161 a_466_413.n1 a_466_413.t5 196.013
R162 a_634_159.n0 a_634_159.t3 28.438
R163 a_634_159.t1 a_634_159.n0 71.6672
R164 a_634_159.n0 a_634_159.n2 213.988
R165 a_634_159.n2 a_634_159.n3 180.161
R166 a_634_159.n3 a_634_159.t4 130.054
R167 a_634_159.n3 a_634_159.t5 406.401
R168 a_634_159.n2 a_634_159.n1 674.014
R169 a_634_159.n1 a_634_159.t2 37.5243
R170 a_634_159.n1 a_634_159.t0 89.1195
R171 a_193_47.t1 a_193_47.n0 294.144
R172 a_193_47.n0 a_193_47.n2 10.2617
R173 a_193_47.n2 a_193_47.n3 11.4492
R174 a_193_47.n3 a_193_47.t2 298.373
R175 a_193_47.n3 a_193_47.t4 308.651
R176 a_193_47.n2 a_193_47.n1 170.9
R177 a_193_47.n1 a_193_47.t5 273.572
R178 a_193_47.n1 a_193_47.t3 407.217
R179 a_193_47.n0 a_193_47.t0 392.493
R180 a_27_47.t1 a_27_47.n1 287.998
R181 a_27_47.n1 a_27_47.n0 152
R182 a_27_47.n1 a_27_47.n2 35.3396
R183 a_27_47.n2 a_27_47.t0 390.067
R184 a_27_47.n2 a_27_47.n4 11.0742
R185 a_27_47.n4 a_27_47.n5 193.59
R186 a_27_47.n5 a_27_47.t4 254.389
R187 a_27_47.n5 a_27_47.t2 443.44
R188 a_27_47.n4 a_27_47.n3 12.4401
R189 a_27_47.n3 a_27_47.t3 345.305
R190 a_27_47.n3 a_27_47.t6 296.969
R191 a_27_47.n0 a_27_47.t5 227.826
R192 a_27_47.n0 a_27_47.t7 263.173
C0 CLK VGND 0.00718559f
C1 CLK VNB 0.0601212f
C2 CLK VPB 0.0258696f
C3 CLK VPWR 0.00716713f
C4 CLK a_193_47.n2 0.0036f
C5 CLK a_27_47.n4 0.21718f
C6 CLK.n0 VGND 0.00644606f
C7 CLK.n0 VNB 0.0539336f
C8 CLK.n0 VPB 0.0232071f
C9 CLK.n0 VPWR 0.0064295f
C10 CLK.t0 VGND 0.00233633f
C11 CLK.t0 VNB 0.0195479f
C12 CLK.t0 VPB 0.00841128f
C13 CLK.t0 VPWR 0.00233033f
C14 CLK.t1 VGND 0.00349201f
C15 CLK.t1 VNB 0.0292173f
C16 CLK.t1 VPB 0.012572f
C17 CLK.t1 VPWR 0.00348304f
C18 D VGND 0.0153202f
C19 D VNB 0.0413403f
C20 D VPB 0.0368149f
C21 D VPWR 0.0099855f
C22 D a_193_47.n2 0.1768f
C23 D a_27_47.n4 0.06586f
C24 D a_381_47.n0 0.11219f
C25 D.n0 VGND 0.0160533f
C26 D.n0 VNB 0.0433184f
C27 D.n0 VPB 0.0385765f
C28 D.n0 VPWR 0.0104633f
C29 D.t0 VGND 0.00507877f
C30 D.t0 VNB 0.0137046f
C31 D.t0 VPB 0.0122044f
C32 D.t0 VPWR 0.00331027f
C33 D.t1 VGND 0.00386772f
C34 D.t1 VNB 0.0104367f
C35 D.t1 VPB 0.00929424f
C36 D.t1 VPWR 0.00252093f
C37 Q VGND 0.00810495f
C38 Q VNB 0.00930225f
C39 Q VPB 0.00145763f
C40 Q VPWR 0.0117179f
C41 Q a_1059_315.n2 0.08125f
C42 Q a_891_413.n2 0.00215f
C43 Q.n0 VGND 0.0323807f
C44 Q.n0 VNB 0.0371642f
C45 Q.n0 VPB 0.00582348f
C46 Q.n0 VPWR 0.0468152f
C47 Q.t0 VGND 0.00983035f
C48 Q.t0 VNB 0.0112825f
C49 Q.t0 VPB 0.00176793f
C50 Q.t0 VPWR 0.0142125f
C51 Q.t1 VGND 0.0265839f
C52 Q.t1 VNB 0.030511f
C53 Q.t1 VPB 0.00478096f
C54 Q.t1 VPWR 0.0384344f
C55 VGND VNB 0.83207f
C56 VGND VPB 0.01254f
C57 VGND VPWR 0.0639f
C58 VGND a_1017_47.t0 0.00296277f
C59 VGND a_1017_47.t1 0.00263723f
C60 VGND a_1059_315.n0 0.0121834f
C61 VGND a_1059_315.n1 0.0181355f
C62 VGND a_1059_315.n2 0.0388839f
C63 VGND a_1059_315.n3 0.0348514f
C64 VGND a_1059_315.t0 0.0180084f
C65 VGND a_1059_315.t1 0.0114297f
C66 VGND a_1059_315.t2 0.00517401f
C67 VGND a_1059_315.t3 0.00744711f
C68 VGND a_1059_315.t4 0.00823963f
C69 VGND a_1059_315.t5 0.00350714f
C70 VGND a_193_47.n0 0.0303191f
C71 VGND a_193_47.n1 0.0194241f
C72 VGND a_193_47.n2 0.0551549f
C73 VGND a_193_47.n3 0.0449101f
C74 VGND a_193_47.t0 0.012208f
C75 VGND a_193_47.t1 0.00991536f
C76 VGND a_193_47.t2 0.00983439f
C77 VGND a_193_47.t3 0.00828308f
C78 VGND a_193_47.t4 0.00851241f
C79 VGND a_193_47.t5 0.00594851f
C80 VGND a_27_47.n0 0.00866583f
C81 VGND a_27_47.n1 0.013894f
C82 VGND a_27_47.n2 0.0129686f
C83 VGND a_27_47.n3 0.0204274f
C84 VGND a_27_47.n4 0.0329179f
C85 VGND a_27_47.n5 0.0112511f
C86 VGND a_27_47.t0 0.00692168f
C87 VGND a_27_47.t1 0.00565566f
C88 VGND a_27_47.t2 0.00513661f
C89 VGND a_27_47.t3 0.00610226f
C90 VGND a_27_47.t4 0.00322502f
C91 VGND a_27_47.t5 0.00294445f
C92 VGND a_27_47.t6 0.00485362f
C93 VGND a_27_47.t7 0.00402592f
C94 VGND a_381_47.n0 0.0317334f
C95 VGND a_381_47.n1 0.0139203f
C96 VGND a_381_47.t0 0.00368347f
C97 VGND a_381_47.t1 0.00222827f
C98 VGND a_381_47.t2 0.00214869f
C99 VGND a_381_47.t3 0.000995827f
C100 VGND a_466_413.n0 0.00871343f
C101 VGND a_466_413.n1 0.0149154f
C102 VGND a_466_413.n2 0.00633578f
C103 VGND a_466_413.n3 0.0422855f
C104 VGND a_466_413.t0 0.00164567f
C105 VGND a_466_413.t1 0.00255994f
C106 VGND a_466_413.t2 0.00241772f
C107 VGND a_466_413.t3 0.00220439f
C108 VGND a_466_413.t4 0.0061401f
C109 VGND a_466_413.t5 0.00572206f
C110 VGND a_592_47.t0 0.00434092f
C111 VGND a_592_47.t1 0.00379908f
C112 VGND a_634_159.n0 0.0105559f
C113 VGND a_634_159.n1 0.0130941f
C114 VGND a_634_159.n2 0.0520158f
C115 VGND a_634_159.n3 0.0205443f
C116 VGND a_634_159.t0 0.00366751f
C117 VGND a_634_159.t1 0.00355721f
C118 VGND a_634_159.t2 0.00534529f
C119 VGND a_634_159.t3 0.00493244f
C120 VGND a_634_159.t4 0.00415255f
C121 VGND a_634_159.t5 0.00990484f
C122 VGND a_891_413.n0 0.00905408f
C123 VGND a_891_413.n1 0.00726479f
C124 VGND a_891_413.n2 0.0663561f
C125 VGND a_891_413.n3 0.0260482f
C126 VGND a_891_413.t0 0.00364593f
C127 VGND a_891_413.t1 0.00249667f
C128 VGND a_891_413.t2 0.00237778f
C129 VGND a_891_413.t3 0.00249667f
C130 VGND a_891_413.t4 0.00550284f
C131 VGND a_891_413.t5 0.00924694f
C132 VNB VPB 1.49072f
C133 VNB VPWR 0.64938f
C134 VNB a_1059_315.n0 0.0140156f
C135 VNB a_1059_315.n1 0.0208628f
C136 VNB a_1059_315.n2 0.0447315f
C137 VNB a_1059_315.n3 0.0400926f
C138 VNB a_1059_315.t0 0.0207166f
C139 VNB a_1059_315.t1 0.0131485f
C140 VNB a_1059_315.t2 0.00595211f
C141 VNB a_1059_315.t3 0.00856705f
C142 VNB a_1059_315.t4 0.00947876f
C143 VNB a_1059_315.t5 0.00403457f
C144 VNB a_193_47.n0 0.0316193f
C145 VNB a_193_47.n1 0.0202571f
C146 VNB a_193_47.n2 0.0575201f
C147 VNB a_193_47.n3 0.046836f
C148 VNB a_193_47.t0 0.0127315f
C149 VNB a_193_47.t1 0.0103406f
C150 VNB a_193_47.t2 0.0102561f
C151 VNB a_193_47.t3 0.00863828f
C152 VNB a_193_47.t4 0.00887744f
C153 VNB a_193_47.t5 0.0062036f
C154 VNB a_27_47.n0 0.0211929f
C155 VNB a_27_47.n1 0.0339788f
C156 VNB a_27_47.n2 0.0317156f
C157 VNB a_27_47.n3 0.0499566f
C158 VNB a_27_47.n4 0.0805032f
C159 VNB a_27_47.n5 0.0275153f
C160 VNB a_27_47.t0 0.0169275f
C161 VNB a_27_47.t1 0.0138313f
C162 VNB a_27_47.t2 0.012562f
C163 VNB a_27_47.t3 0.0149235f
C164 VNB a_27_47.t4 0.00788703f
C165 VNB a_27_47.t5 0.00720086f
C166 VNB a_27_47.t6 0.0118699f
C167 VNB a_27_47.t7 0.00984567f
C168 VNB a_381_47.n0 0.00752878f
C169 VNB a_381_47.n1 0.00330262f
C170 VNB a_381_47.t0 0.000873906f
C171 VNB a_381_47.t1 0.000528658f
C172 VNB a_381_47.t2 0.000509778f
C173 VNB a_381_47.t3 0.000236261f
C174 VNB a_466_413.n0 0.00894032f
C175 VNB a_466_413.n1 0.0153038f
C176 VNB a_466_413.n2 0.00650075f
C177 VNB a_466_413.n3 0.0433866f
C178 VNB a_466_413.t0 0.00168852f
C179 VNB a_466_413.t1 0.00262659f
C180 VNB a_466_413.t2 0.00248068f
C181 VNB a_466_413.t3 0.00226179f
C182 VNB a_466_413.t4 0.00629998f
C183 VNB a_466_413.t5 0.00587105f
C184 VNB a_634_159.n0 0.00860449f
C185 VNB a_634_159.n1 0.0106735f
C186 VNB a_634_159.n2 0.0424f
C187 VNB a_634_159.n3 0.0167464f
C188 VNB a_634_159.t0 0.00298952f
C189 VNB a_634_159.t1 0.00289961f
C190 VNB a_634_159.t2 0.00435714f
C191 VNB a_634_159.t3 0.00402062f
C192 VNB a_634_159.t4 0.00338489f
C193 VNB a_634_159.t5 0.0080738f
C194 VNB a_891_413.n0 0.00830951f
C195 VNB a_891_413.n1 0.00666736f
C196 VNB a_891_413.n2 0.0608992f
C197 VNB a_891_413.n3 0.0239061f
C198 VNB a_891_413.t0 0.0033461f
C199 VNB a_891_413.t1 0.00229135f
C200 VNB a_891_413.t2 0.00218224f
C201 VNB a_891_413.t3 0.00229135f
C202 VNB a_891_413.t4 0.0050503f
C203 VNB a_891_413.t5 0.0084865f
C204 VPB VPWR 0.19712f
C205 VPB a_1059_315.n0 0.011985f
C206 VPB a_1059_315.n1 0.0178402f
C207 VPB a_1059_315.n2 0.0382508f
C208 VPB a_1059_315.n3 0.034284f
C209 VPB a_1059_315.t0 0.0177152f
C210 VPB a_1059_315.t1 0.0112436f
C211 VPB a_1059_315.t2 0.00508978f
C212 VPB a_1059_315.t3 0.00732587f
C213 VPB a_1059_315.t4 0.00810549f
C214 VPB a_1059_315.t5 0.00345005f
C215 VPB a_193_47.n0 0.0264616f
C216 VPB a_193_47.n1 0.0169528f
C217 VPB a_193_47.n2 0.0481375f
C218 VPB a_193_47.n3 0.0391962f
C219 VPB a_193_47.t0 0.0106547f
C220 VPB a_193_47.t1 0.00865382f
C221 VPB a_193_47.t2 0.00858315f
C222 VPB a_193_47.t3 0.00722922f
C223 VPB a_193_47.t4 0.00742936f
C224 VPB a_193_47.t5 0.00519167f
C225 VPB a_27_47.n0 0.0158484f
C226 VPB a_27_47.n1 0.0254098f
C227 VPB a_27_47.n2 0.0237174f
C228 VPB a_27_47.n3 0.0373583f
C229 VPB a_27_47.n4 0.0602015f
C230 VPB a_27_47.n5 0.0205763f
C231 VPB a_27_47.t0 0.0126586f
C232 VPB a_27_47.t1 0.0103433f
C233 VPB a_27_47.t2 0.00939402f
C234 VPB a_27_47.t3 0.01116f
C235 VPB a_27_47.t4 0.00589804f
C236 VPB a_27_47.t5 0.00538492f
C237 VPB a_27_47.t6 0.00887648f
C238 VPB a_27_47.t7 0.00736275f
C239 VPB a_381_47.n0 0.00921667f
C240 VPB a_381_47.n1 0.00404303f
C241 VPB a_381_47.t0 0.00106983f
C242 VPB a_381_47.t1 0.000647179f
C243 VPB a_381_47.t2 0.000624065f
C244 VPB a_381_47.t3 0.000289228f
C245 VPB a_466_413.n0 0.00733807f
C246 VPB a_466_413.n1 0.0125611f
C247 VPB a_466_413.n2 0.00533572f
C248 VPB a_466_413.n3 0.035611f
C249 VPB a_466_413.t0 0.00138591f
C250 VPB a_466_413.t1 0.00215587f
C251 VPB a_466_413.t2 0.0020361f
C252 VPB a_466_413.t3 0.00185644f
C253 VPB a_466_413.t4 0.00517093f
C254 VPB a_466_413.t5 0.00481887f
C255 VPB a_634_159.n0 0.00657874f
C256 VPB a_634_159.n1 0.00816063f
C257 VPB a_634_159.n2 0.0324178f
C258 VPB a_634_159.n3 0.0128038f
C259 VPB a_634_159.t0 0.0022857f
C260 VPB a_634_159.t1 0.00221695f
C261 VPB a_634_159.t2 0.00333134f
C262 VPB a_634_159.t3 0.00307404f
C263 VPB a_634_159.t4 0.00258799f
C264 VPB a_634_159.t5 0.00617299f
C265 VPB a_891_413.n0 0.00491044f
C266 VPB a_891_413.n1 0.00394002f
C267 VPB a_891_413.n2 0.0359879f
C268 VPB a_891_413.n3 0.0141271f
C269 VPB a_891_413.t0 0.00197735f
C270 VPB a_891_413.t1 0.00135406f
C271 VPB a_891_413.t2 0.00128958f
C272 VPB a_891_413.t3 0.00135406f
C273 VPB a_891_413.t4 0.00298444f
C274 VPB a_891_413.t5 0.00501503f
C275 VPWR a_1059_315.n0 0.0183298f
C276 VPWR a_1059_315.n1 0.0272848f
C277 VPWR a_1059_315.n2 0.0585007f
C278 VPWR a_1059_315.n3 0.0524338f
C279 VPWR a_1059_315.t0 0.0270935f
C280 VPWR a_1059_315.t1 0.0171959f
C281 VPWR a_1059_315.t2 0.00778429f
C282 VPWR a_1059_315.t3 0.0112042f
C283 VPWR a_1059_315.t4 0.0123965f
C284 VPWR a_1059_315.t5 0.00527649f
C285 VPWR a_193_47.n0 0.0178882f
C286 VPWR a_193_47.n1 0.0114601f
C287 VPWR a_193_47.n2 0.0325411f
C288 VPWR a_193_47.n3 0.0264968f
C289 VPWR a_193_47.t0 0.00720266f
C290 VPWR a_193_47.t1 0.00585002f
C291 VPWR a_193_47.t2 0.00580225f
C292 VPWR a_193_47.t3 0.00488698f
C293 VPWR a_193_47.t4 0.00502228f
C294 VPWR a_193_47.t5 0.00350959f
C295 VPWR a_27_47.n0 0.0240722f
C296 VPWR a_27_47.n1 0.0385951f
C297 VPWR a_27_47.n2 0.0360245f
C298 VPWR a_27_47.n3 0.0567437f
C299 VPWR a_27_47.n4 0.0914403f
C300 VPWR a_27_47.n5 0.0312535f
C301 VPWR a_27_47.t0 0.0192272f
C302 VPWR a_27_47.t1 0.0157104f
C303 VPWR a_27_47.t2 0.0142686f
C304 VPWR a_27_47.t3 0.016951f
C305 VPWR a_27_47.t4 0.00895856f
C306 VPWR a_27_47.t5 0.00817917f
C307 VPWR a_27_47.t6 0.0134825f
C308 VPWR a_27_47.t7 0.0111833f
C309 VPWR a_381_47.n0 0.0358632f
C310 VPWR a_381_47.n1 0.015732f
C311 VPWR a_381_47.t0 0.00416283f
C312 VPWR a_381_47.t1 0.00251825f
C313 VPWR a_381_47.t2 0.00242832f
C314 VPWR a_381_47.t3 0.00112542f
C315 VPWR a_466_413.n0 0.0169187f
C316 VPWR a_466_413.n1 0.028961f
C317 VPWR a_466_413.n2 0.0123021f
C318 VPWR a_466_413.n3 0.082105f
C319 VPWR a_466_413.t0 0.00319537f
C320 VPWR a_466_413.t1 0.00497059f
C321 VPWR a_466_413.t2 0.00469445f
C322 VPWR a_466_413.t3 0.00428022f
C323 VPWR a_466_413.t4 0.0119221f
C324 VPWR a_466_413.t5 0.0111104f
C325 VPWR a_561_413.t0 0.002025f
C326 VPWR a_561_413.t1 0.002025f
C327 VPWR a_634_159.n0 0.00849543f
C328 VPWR a_634_159.n1 0.0105382f
C329 VPWR a_634_159.n2 0.0418626f
C330 VPWR a_634_159.n3 0.0165342f
C331 VPWR a_634_159.t0 0.00295163f
C332 VPWR a_634_159.t1 0.00286286f
C333 VPWR a_634_159.t2 0.00430192f
C334 VPWR a_634_159.t3 0.00396966f
C335 VPWR a_634_159.t4 0.00334199f
C336 VPWR a_634_159.t5 0.00797147f
C337 VPWR a_891_413.n0 0.00799781f
C338 VPWR a_891_413.n1 0.00641726f
C339 VPWR a_891_413.n2 0.0586148f
C340 VPWR a_891_413.n3 0.0230093f
C341 VPWR a_891_413.t0 0.00322058f
C342 VPWR a_891_413.t1 0.0022054f
C343 VPWR a_891_413.t2 0.00210038f
C344 VPWR a_891_413.t3 0.0022054f
C345 VPWR a_891_413.t4 0.00486086f
C346 VPWR a_891_413.t5 0.00816817f
C347 VPWR a_975_413.t0 0.002605f
C348 VPWR a_975_413.t1 0.002605f
C349 a_1017_47.t0 a_891_413.n2 0.00617f
C350 a_1059_315.n2 a_193_47.n2 0.03405f
C351 a_1059_315.n2 a_27_47.n4 0.04875f
C352 a_1059_315.n2 a_891_413.n2 0.31086f
C353 a_193_47.n2 a_27_47.n4 0.98451f
C354 a_193_47.n2 a_381_47.n0 0.1033f
C355 a_193_47.n2 a_466_413.n3 0.08413f
C356 a_193_47.n2 a_592_47.t0 0.00135f
C357 a_193_47.n2 a_634_159.n2 0.12813f
C358 a_193_47.n2 a_891_413.n2 0.19718f
C359 a_27_47.n4 a_381_47.n0 0.06237f
C360 a_27_47.n4 a_466_413.n3 0.27407f
C361 a_27_47.n4 a_561_413.t1 0.0027f
C362 a_27_47.n4 a_634_159.n2 0.143f
C363 a_27_47.n4 a_891_413.n2 0.03285f
C364 a_381_47.n0 a_466_413.n3 0.03757f
C365 a_381_47.n0 a_561_413.t1 0.00138f
C366 a_466_413.n3 a_561_413.t1 0.00772f
C367 a_466_413.n3 a_592_47.t0 0.00553f
C368 a_466_413.n3 a_634_159.n2 0.23992f
C369 a_634_159.n2 a_891_413.n2 0.03719f
C370 a_634_159.n2 a_975_413.t1 0.00131f
C371 a_891_413.n2 a_975_413.t1 0.00851f
.ends
