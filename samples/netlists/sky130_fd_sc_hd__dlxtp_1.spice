* sky130_fd_sc_hd__dlxtp_1 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 VPWR.t1 D.t1 a_299_47.t0 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X1 a_560_47.t1 a_193_47.t2 a_465_47.t1 VNB.t1 sky130_fd_pr__special_nfet_01v8 ad=0.0621 pd=0.705 as=0.066 ps=0.745 w=0.36 l=0.15 nrd=0 nrs=0
X2 VGND.t6 a_713_21.t3 a_659_47.t1 VNB.t6 sky130_fd_pr__special_nfet_01v8 ad=0.0936 pd=1.24 as=0.0486 ps=0.63 w=0.36 l=0.15 nrd=0 nrs=0
X3 Q.t1 a_713_21.t2 VGND.t5 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.09262 ps=0.935 w=0.65 l=0.15 nrd=0 nrs=0
X4 a_465_47.t0 a_299_47.t2 VGND.t1 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X5 VPWR.t3 GATE.t1 a_27_47.t0 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0
X6 a_659_47.t0 a_27_47.t2 a_560_47.t3 VNB.t2 sky130_fd_pr__special_nfet_01v8 ad=0.0486 pd=0.63 as=0.0621 ps=0.705 w=0.36 l=0.15 nrd=0 nrs=0
X7 VGND.t4 a_560_47.t4 a_713_21.t1 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.09262 pd=0.935 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0
X8 VPWR.t0 a_713_21.t5 a_644_413.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.07245 ps=0.765 w=0.42 l=0.15 nrd=0 nrs=0
X9 a_193_47.t0 a_27_47.t3 VGND.t2 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X10 VPWR.t4 a_560_47.t5 a_713_21.t0 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.1425 pd=1.285 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0
X11 a_193_47.t1 a_27_47.t5 VPWR.t6 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0
X12 Q.t0 a_713_21.t4 VPWR.t2 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.285 pd=2.57 as=0.1425 ps=1.285 w=1 l=0.15 nrd=0 nrs=0
X13 VGND.t3 D.t0 a_299_47.t1 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
X14 a_644_413.t1 a_193_47.t3 a_560_47.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.07245 pd=0.765 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X15 a_465_369.t1 a_299_47.t3 VPWR.t5 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.09575 pd=0.965 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0
X16 a_560_47.t2 a_27_47.t4 a_465_369.t0 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.09575 ps=0.965 w=0.42 l=0.15 nrd=0 nrs=0
X17 VGND.t0 GATE.t0 a_27_47.t1 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0
R0 Q.n0 Q 592.412
R1 Q.n1 Q.n0 585
R2 Q.n2 Q.t1 214.538
R3 Q Q.n2 82.223
R4 Q.n0 Q.t0 31.5205
R5 Q.n1 Q 13.0251
R6 Q.n2 Q 6.9619
R7 Q Q.n1 2.24611
R8 VGND.n4 VGND.t6 247.262
R9 VGND.n6 VGND.n5 225.21
R10 VGND.n17 VGND.n16 199.739
R11 VGND.n2 VGND.n1 198.964
R12 VGND.n1 VGND.t1 38.5719
R13 VGND.n1 VGND.t3 38.5719
R14 VGND.n16 VGND.t2 38.5719
R15 VGND.n16 VGND.t0 38.5719
R16 VGND.n9 VGND.n8 34.6358
R17 VGND.n10 VGND.n9 34.6358
R18 VGND.n15 VGND.n14 34.6358
R19 VGND.n5 VGND.t4 27.6928
R20 VGND.n5 VGND.t5 24.9236
R21 VGND.n10 VGND.n2 24.4711
R22 VGND.n17 VGND.n15 22.9652
R23 VGND.n14 VGND.n2 19.9534
R24 VGND.n8 VGND.n4 17.6946
R25 VGND.n15 VGND.n0 9.3005
R26 VGND.n14 VGND.n13 9.3005
R27 VGND.n12 VGND.n2 9.3005
R28 VGND.n11 VGND.n10 9.3005
R29 VGND.n9 VGND.n3 9.3005
R30 VGND.n8 VGND.n7 9.3005
R31 VGND.n18 VGND.n17 7.12063
R32 VGND.n6 VGND.n4 6.91327
R33 VGND.n7 VGND.n6 0.513852
R34 VGND.n18 VGND.n0 0.148519
R35 VGND.n7 VGND.n3 0.120292
R36 VGND.n11 VGND.n3 0.120292
R37 VGND.n12 VGND.n11 0.120292
R38 VGND.n13 VGND.n12 0.120292
R39 VGND.n13 VGND.n0 0.120292
R40 VGND VGND.n18 0.114842
R41 VPWR.n5 VPWR.t0 678.236
R42 VPWR.n17 VPWR.n1 604.394
R43 VPWR.n7 VPWR.n6 331.558
R44 VPWR.n3 VPWR.n2 311.356
R45 VPWR.n1 VPWR.t6 41.5552
R46 VPWR.n1 VPWR.t3 41.5552
R47 VPWR.n2 VPWR.t5 41.5552
R48 VPWR.n2 VPWR.t1 41.5552
R49 VPWR.n16 VPWR.n15 34.6358
R50 VPWR.n10 VPWR.n9 34.6358
R51 VPWR.n11 VPWR.n10 34.6358
R52 VPWR.n9 VPWR.n5 30.8711
R53 VPWR.n6 VPWR.t4 29.5505
R54 VPWR.n6 VPWR.t2 26.5955
R55 VPWR.n15 VPWR.n3 25.977
R56 VPWR.n17 VPWR.n16 22.9652
R57 VPWR.n11 VPWR.n3 19.577
R58 VPWR.n7 VPWR.n5 11.0462
R59 VPWR.n9 VPWR.n8 9.3005
R60 VPWR.n10 VPWR.n4 9.3005
R61 VPWR.n12 VPWR.n11 9.3005
R62 VPWR.n13 VPWR.n3 9.3005
R63 VPWR.n15 VPWR.n14 9.3005
R64 VPWR.n16 VPWR.n0 9.3005
R65 VPWR.n18 VPWR.n17 7.12063
R66 VPWR.n8 VPWR.n7 0.453238
R67 VPWR.n18 VPWR.n0 0.148519
R68 VPWR.n8 VPWR.n4 0.120292
R69 VPWR.n12 VPWR.n4 0.120292
R70 VPWR.n13 VPWR.n12 0.120292
R71 VPWR.n14 VPWR.n13 0.120292
R72 VPWR.n14 VPWR.n0 0.120292
R73 VPWR VPWR.n18 0.114842
R74 D.n0 D.t1 327.644
R75 D.n0 D.t0 157.338
R76 D D.n0 154.595
R77 GATE.n0 GATE.t1 270.457
R78 GATE.n0 GATE.t0 235.109
R79 GATE.n1 GATE.n0 152
R80 GATE.n1 GATE 11.2005
R81 GATE GATE.n1 6.93383
R82 VPB.t0 VPB.t4 562.306
R83 VPB.t6 VPB.t8 556.386
R84 VPB.t1 VPB.t0 292.991
R85 VPB.t5 VPB.t3 281.154
R86 VPB.t4 VPB.t2 257.478
R87 VPB.t3 VPB.t1 248.599
R88 VPB.t8 VPB.t5 248.599
R89 VPB.t7 VPB.t6 248.599
R90 VPB VPB.t7 142.056
R91 VNB.t6 VNB.t4 2705.5
R92 VNB.t3 VNB.t8 2677.02
R93 VNB.t1 VNB.t2 1409.71
R94 VNB.t0 VNB.t1 1352.75
R95 VNB.t4 VNB.t5 1238.83
R96 VNB.t2 VNB.t6 1196.12
R97 VNB.t8 VNB.t0 1196.12
R98 VNB.t7 VNB.t3 1196.12
R99 VNB VNB.t7 683.495
R100 a_659_47.t0 a_659_47.t1 90.0005
R101 a_465_47.t1 a_465_47.t0 93.0601
R102 a_644_413.t0 a_644_413.t1 161.821
R103 a_465_369.t0 a_465_369.t1 132.286
R104 a_560_47.t1 a_560_47.n0 68.3338
R105 a_560_47.n0 a_560_47.t3 46.6672
R106 a_560_47.n0 a_560_47.n3 279.872
R107 a_560_47.n3 a_560_47.n2 721.871
R108 a_560_47.n2 a_560_47.t2 63.3219
R109 a_560_47.n2 a_560_47.t0 63.3219
R110 a_560_47.n3 a_560_47.n1 246.489
R111 a_560_47.n1 a_560_47.t5 212.081
R112 a_560_47.n1 a_560_47.t4 139.78
R113 a_713_21.t1 a_713_21.n2 238.347
R114 a_713_21.n2 a_713_21.n3 174.498
R115 a_713_21.n3 a_713_21.t2 169.237
R116 a_713_21.n3 a_713_21.t4 241.536
R117 a_713_21.n0 a_713_21.n1 170.114
R118 a_713_21.n2 a_713_21.n0 17.287
R119 a_713_21.n0 a_713_21.t0 395.031
R120 a_713_21.n1 a_713_21.t3 375.961
R121 a_713_21.n1 a_713_21.t5 147.814
R122 a_193_47.t0 a_193_47.n0 322.567
R123 a_193_47.n0 a_193_47.n1 25.054
R124 a_193_47.n1 a_193_47.t2 328.108
R125 a_193_47.n1 a_193_47.t3 300.252
R126 a_193_47.n0 a_193_47.t1 366.837
R127 a_299_47.t1 a_299_47.n1 275.149
R128 a_299_47.n1 a_299_47.t0 438.971
R129 a_299_47.n1 a_299_47.n0 156.462
R130 a_299_47.n0 a_299_47.t2 132.282
R131 a_299_47.n0 a_299_47.t3 373.283
R132 a_27_47.t1 a_27_47.n1 294.873
R133 a_27_47.n1 a_27_47.n0 152
R134 a_27_47.n1 a_27_47.n2 18.9713
R135 a_27_47.n2 a_27_47.t0 415.863
R136 a_27_47.n2 a_27_47.n3 176.62
R137 a_27_47.n3 a_27_47.t2 425.945
R138 a_27_47.n3 a_27_47.t4 219.042
R139 a_27_47.n0 a_27_47.t3 227.826
R140 a_27_47.n0 a_27_47.t5 263.173
C0 D VGND 0.00448639f
C1 D VNB 0.0235524f
C2 D VPB 0.0148341f
C3 D VPWR 0.00392738f
C4 D a_193_47.n0 0.03165f
C5 D a_27_47.n2 0.04452f
C6 D a_299_47.n1 0.22021f
C7 D.n0 VGND 0.00846836f
C8 D.n0 VNB 0.0444567f
C9 D.n0 VPB 0.0280004f
C10 D.n0 VPWR 0.00741319f
C11 D.t0 VGND 0.00194342f
C12 D.t0 VNB 0.0102024f
C13 D.t0 VPB 0.00642586f
C14 D.t0 VPWR 0.00170127f
C15 D.t1 VGND 0.00396182f
C16 D.t1 VNB 0.0207985f
C17 D.t1 VPB 0.0130996f
C18 D.t1 VPWR 0.00346817f
C19 GATE VGND 0.00397227f
C20 GATE VNB 0.0339892f
C21 GATE VPB 0.0146764f
C22 GATE VPWR 0.0040101f
C23 GATE a_193_47.n0 0.00174f
C24 GATE a_27_47.n2 0.19104f
C25 GATE.n0 VGND 0.00704515f
C26 GATE.n0 VNB 0.0602826f
C27 GATE.n0 VPB 0.0260298f
C28 GATE.n0 VPWR 0.00711225f
C29 GATE.n1 VGND 0.00143678f
C30 GATE.n1 VNB 0.012294f
C31 GATE.n1 VPB 0.00530848f
C32 GATE.n1 VPWR 0.00145046f
C33 GATE.t0 VGND 0.00281732f
C34 GATE.t0 VNB 0.0241068f
C35 GATE.t0 VPB 0.0104092f
C36 GATE.t0 VPWR 0.00284416f
C37 GATE.t1 VGND 0.00362848f
C38 GATE.t1 VNB 0.0310475f
C39 GATE.t1 VPB 0.0134062f
C40 GATE.t1 VPWR 0.00366304f
C41 Q VGND 0.0159902f
C42 Q VNB 0.0252107f
C43 Q VPB 0.0035038f
C44 Q VPWR 0.0301006f
C45 Q a_560_47.n3 0.0019f
C46 Q a_713_21.n0 0.06181f
C47 Q.n0 VGND 0.0117102f
C48 Q.n0 VNB 0.0184628f
C49 Q.n0 VPB 0.00256597f
C50 Q.n0 VPWR 0.0220438f
C51 Q.n1 VGND 0.00275576f
C52 Q.n1 VNB 0.00434484f
C53 Q.n1 VPB 0.000603849f
C54 Q.n1 VPWR 0.00518756f
C55 Q.n2 VGND 0.00926034f
C56 Q.n2 VNB 0.0146002f
C57 Q.n2 VPB 0.00202915f
C58 Q.n2 VPWR 0.017432f
C59 Q.t0 VGND 0.00455027f
C60 Q.t0 VNB 0.00717413f
C61 Q.t0 VPB 0.000997065f
C62 Q.t0 VPWR 0.00856562f
C63 Q.t1 VGND 0.0094932f
C64 Q.t1 VNB 0.0149673f
C65 Q.t1 VPB 0.00208017f
C66 Q.t1 VPWR 0.0178704f
C67 VGND VNB 0.65219f
C68 VGND VPB 0.01436f
C69 VGND VPWR 0.06285f
C70 VGND a_193_47.n0 0.0247193f
C71 VGND a_193_47.n1 0.0224987f
C72 VGND a_193_47.t0 0.00577236f
C73 VGND a_193_47.t1 0.00601174f
C74 VGND a_193_47.t2 0.00540204f
C75 VGND a_193_47.t3 0.00427587f
C76 VGND a_27_47.n0 0.0168042f
C77 VGND a_27_47.n1 0.0213038f
C78 VGND a_27_47.n2 0.0572773f
C79 VGND a_27_47.n3 0.0226707f
C80 VGND a_27_47.t0 0.0145328f
C81 VGND a_27_47.t1 0.0110784f
C82 VGND a_27_47.t2 0.00968312f
C83 VGND a_27_47.t3 0.00570969f
C84 VGND a_27_47.t4 0.00557313f
C85 VGND a_27_47.t5 0.00780681f
C86 VGND a_299_47.n0 0.0121398f
C87 VGND a_299_47.n1 0.0443529f
C88 VGND a_299_47.t0 0.01462f
C89 VGND a_299_47.t1 0.00807323f
C90 VGND a_299_47.t2 0.0031885f
C91 VGND a_299_47.t3 0.0080456f
C92 VGND a_465_47.t0 0.0044177f
C93 VGND a_465_47.t1 0.0039323f
C94 VGND a_560_47.n0 0.00981887f
C95 VGND a_560_47.n1 0.0245747f
C96 VGND a_560_47.n2 0.00814451f
C97 VGND a_560_47.n3 0.0609103f
C98 VGND a_560_47.t0 0.00246922f
C99 VGND a_560_47.t1 0.00321391f
C100 VGND a_560_47.t2 0.00246922f
C101 VGND a_560_47.t3 0.00219487f
C102 VGND a_560_47.t4 0.00538918f
C103 VGND a_560_47.t5 0.00914527f
C104 VGND a_659_47.t0 0.00206f
C105 VGND a_659_47.t1 0.00206f
C106 VGND a_713_21.n0 0.0257739f
C107 VGND a_713_21.n1 0.0182094f
C108 VGND a_713_21.n2 0.0248415f
C109 VGND a_713_21.n3 0.0111336f
C110 VGND a_713_21.t0 0.0141742f
C111 VGND a_713_21.t1 0.0109127f
C112 VGND a_713_21.t2 0.00470936f
C113 VGND a_713_21.t3 0.00638424f
C114 VGND a_713_21.t4 0.00749967f
C115 VGND a_713_21.t5 0.00333141f
C116 VNB VPB 1.13634f
C117 VNB VPWR 0.50459f
C118 VNB a_193_47.n0 0.035265f
C119 VNB a_193_47.n1 0.032097f
C120 VNB a_193_47.t0 0.00823495f
C121 VNB a_193_47.t1 0.00857645f
C122 VNB a_193_47.t2 0.00770664f
C123 VNB a_193_47.t3 0.00610003f
C124 VNB a_27_47.n0 0.0253544f
C125 VNB a_27_47.n1 0.0321435f
C126 VNB a_27_47.n2 0.0864209f
C127 VNB a_27_47.n3 0.0342059f
C128 VNB a_27_47.t0 0.0219273f
C129 VNB a_27_47.t1 0.0167153f
C130 VNB a_27_47.t2 0.01461f
C131 VNB a_27_47.t3 0.00861486f
C132 VNB a_27_47.t4 0.00840882f
C133 VNB a_27_47.t5 0.011779f
C134 VNB a_299_47.n0 0.0119827f
C135 VNB a_299_47.n1 0.043779f
C136 VNB a_299_47.t0 0.0144308f
C137 VNB a_299_47.t1 0.00796877f
C138 VNB a_299_47.t2 0.00314724f
C139 VNB a_299_47.t3 0.0079415f
C140 VNB a_560_47.n0 0.00942559f
C141 VNB a_560_47.n1 0.0235904f
C142 VNB a_560_47.n2 0.0078183f
C143 VNB a_560_47.n3 0.0584707f
C144 VNB a_560_47.t0 0.00237032f
C145 VNB a_560_47.t1 0.00308518f
C146 VNB a_560_47.t2 0.00237032f
C147 VNB a_560_47.t3 0.00210696f
C148 VNB a_560_47.t4 0.00517333f
C149 VNB a_560_47.t5 0.00877898f
C150 VNB a_713_21.n0 0.0377038f
C151 VNB a_713_21.n1 0.0266379f
C152 VNB a_713_21.n2 0.0363398f
C153 VNB a_713_21.n3 0.0162869f
C154 VNB a_713_21.t0 0.0207349f
C155 VNB a_713_21.t1 0.0159638f
C156 VNB a_713_21.t2 0.00688916f
C157 VNB a_713_21.t3 0.00933928f
C158 VNB a_713_21.t4 0.010971f
C159 VNB a_713_21.t5 0.0048734f
C160 VPB VPWR 0.14904f
C161 VPB a_193_47.n0 0.0311871f
C162 VPB a_193_47.n1 0.0283854f
C163 VPB a_193_47.t0 0.00728269f
C164 VPB a_193_47.t1 0.0075847f
C165 VPB a_193_47.t2 0.00681548f
C166 VPB a_193_47.t3 0.00539465f
C167 VPB a_27_47.n0 0.0177933f
C168 VPB a_27_47.n1 0.0225578f
C169 VPB a_27_47.n2 0.0606487f
C170 VPB a_27_47.n3 0.0240051f
C171 VPB a_27_47.t0 0.0153882f
C172 VPB a_27_47.t1 0.0117305f
C173 VPB a_27_47.t2 0.0102531f
C174 VPB a_27_47.t3 0.00604576f
C175 VPB a_27_47.t4 0.00590117f
C176 VPB a_27_47.t5 0.00826633f
C177 VPB a_299_47.n0 0.00834425f
C178 VPB a_299_47.n1 0.0304859f
C179 VPB a_299_47.t0 0.010049f
C180 VPB a_299_47.t1 0.00554912f
C181 VPB a_299_47.t2 0.00219161f
C182 VPB a_299_47.t3 0.00553013f
C183 VPB a_560_47.n0 0.00532145f
C184 VPB a_560_47.n1 0.0133185f
C185 VPB a_560_47.n2 0.00441402f
C186 VPB a_560_47.n3 0.0330111f
C187 VPB a_560_47.t0 0.00133822f
C188 VPB a_560_47.t1 0.00174182f
C189 VPB a_560_47.t2 0.00133822f
C190 VPB a_560_47.t3 0.00118954f
C191 VPB a_560_47.t4 0.00292073f
C192 VPB a_560_47.t5 0.00495639f
C193 VPB a_713_21.n0 0.0316729f
C194 VPB a_713_21.n1 0.022377f
C195 VPB a_713_21.n2 0.0305271f
C196 VPB a_713_21.n3 0.0136817f
C197 VPB a_713_21.t0 0.0174183f
C198 VPB a_713_21.t1 0.0134103f
C199 VPB a_713_21.t2 0.0057872f
C200 VPB a_713_21.t3 0.00784542f
C201 VPB a_713_21.t4 0.00921614f
C202 VPB a_713_21.t5 0.00409388f
C203 VPWR a_193_47.n0 0.0782322f
C204 VPWR a_193_47.n1 0.0712043f
C205 VPWR a_193_47.t0 0.0182685f
C206 VPWR a_193_47.t1 0.0190261f
C207 VPWR a_193_47.t2 0.0170965f
C208 VPWR a_193_47.t3 0.0135324f
C209 VPWR a_27_47.n0 0.015015f
C210 VPWR a_27_47.n1 0.0190356f
C211 VPWR a_27_47.n2 0.0511789f
C212 VPWR a_27_47.n3 0.0202569f
C213 VPWR a_27_47.t0 0.0129855f
C214 VPWR a_27_47.t1 0.00989888f
C215 VPWR a_27_47.t2 0.00865214f
C216 VPWR a_27_47.t3 0.00510176f
C217 VPWR a_27_47.t4 0.00497975f
C218 VPWR a_27_47.t5 0.00697561f
C219 VPWR a_299_47.n0 0.0172954f
C220 VPWR a_299_47.n1 0.0631889f
C221 VPWR a_299_47.t0 0.0208289f
C222 VPWR a_299_47.t1 0.0115018f
C223 VPWR a_299_47.t2 0.0045426f
C224 VPWR a_299_47.t3 0.0114624f
C225 VPWR a_465_369.t0 0.00523691f
C226 VPWR a_465_369.t1 0.00834309f
C227 VPWR a_560_47.n0 0.011949f
C228 VPWR a_560_47.n1 0.0299059f
C229 VPWR a_560_47.n2 0.00991139f
C230 VPWR a_560_47.n3 0.0741242f
C231 VPWR a_560_47.t0 0.00300489f
C232 VPWR a_560_47.t1 0.00391113f
C233 VPWR a_560_47.t2 0.00300489f
C234 VPWR a_560_47.t3 0.00267103f
C235 VPWR a_560_47.t4 0.00655831f
C236 VPWR a_560_47.t5 0.0111293f
C237 VPWR a_644_413.t0 0.001545f
C238 VPWR a_644_413.t1 0.001545f
C239 VPWR a_713_21.n0 0.042058f
C240 VPWR a_713_21.n1 0.0297141f
C241 VPWR a_713_21.n2 0.0405365f
C242 VPWR a_713_21.n3 0.0181678f
C243 VPWR a_713_21.t0 0.0231295f
C244 VPWR a_713_21.t1 0.0178074f
C245 VPWR a_713_21.t2 0.00768474f
C246 VPWR a_713_21.t3 0.0104178f
C247 VPWR a_713_21.t4 0.012238f
C248 VPWR a_713_21.t5 0.00543621f
C249 a_193_47.n0 a_27_47.n2 0.51763f
C250 a_193_47.n0 a_299_47.n1 0.19124f
C251 a_193_47.n0 a_465_369.t1 0.00497f
C252 a_193_47.n0 a_560_47.n3 0.16306f
C253 a_193_47.n0 a_713_21.n0 0.03769f
C254 a_27_47.n2 a_299_47.n1 0.11501f
C255 a_27_47.n2 a_465_369.t1 0.00232f
C256 a_27_47.n2 a_465_47.t0 0.00277f
C257 a_27_47.n2 a_560_47.n3 0.02793f
C258 a_27_47.n2 a_713_21.n0 0.06097f
C259 a_299_47.n1 a_465_47.t0 0.00142f
C260 a_299_47.n1 a_560_47.n3 0.00648f
C261 a_465_369.t1 a_560_47.n3 0.00273f
C262 a_465_47.t0 a_560_47.n3 0.00206f
C263 a_560_47.n3 a_644_413.t1 0.00813f
C264 a_560_47.n3 a_659_47.t1 0.00444f
C265 a_560_47.n3 a_713_21.n0 0.29594f
.ends
