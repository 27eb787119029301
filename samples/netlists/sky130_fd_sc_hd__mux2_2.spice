* sky130_fd_sc_hd__mux2_2 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__mux2_2 A0 A1 S VGND VNB VPB VPWR X
X0 VPWR.t0 S.t3 a_591_369.t1 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.0672 ps=0.85 w=0.64 l=0.15 nrd=0 nrs=0
X1 a_591_369.t0 A0.t1 a_79_21.t0 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.0672 pd=0.85 as=0.1312 ps=1.05 w=0.64 l=0.15 nrd=0 nrs=0
X2 VPWR.t2 a_79_21.t6 X.t2 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1778 pd=1.415 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0
X3 a_79_21.t3 A1.t1 a_306_369.t1 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.1312 pd=1.05 as=0.2288 ps=1.355 w=0.64 l=0.15 nrd=0 nrs=0
X4 VGND.t2 a_79_21.t4 X.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.097 pd=0.975 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0
X5 VGND.t0 S.t1 a_578_47.t0 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.05775 ps=0.695 w=0.42 l=0.15 nrd=0 nrs=0
X6 a_306_369.t0 a_257_199.t3 VPWR.t3 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.2288 pd=1.355 as=0.1778 ps=1.415 w=0.64 l=0.15 nrd=0 nrs=0
X7 a_79_21.t1 A0.t0 a_288_47.t1 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.17325 pd=1.245 as=0.06825 ps=0.745 w=0.42 l=0.15 nrd=0 nrs=0
X8 a_288_47.t0 a_257_199.t2 VGND.t4 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.745 as=0.097 ps=0.975 w=0.42 l=0.15 nrd=0 nrs=0
X9 a_257_199.t0 S.t0 VGND.t1 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.1134 pd=1.38 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0
X10 a_578_47.t1 A1.t0 a_79_21.t2 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.05775 pd=0.695 as=0.17325 ps=1.245 w=0.42 l=0.15 nrd=0 nrs=0
X11 X.t3 a_79_21.t7 VPWR.t4 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0
X12 a_257_199.t1 S.t2 VPWR.t1 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.1728 pd=1.82 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0
X13 X.t1 a_79_21.t5 VGND.t3 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0
R0 VGND.n2 VGND.n1 218.51
R1 VGND.n4 VGND.n3 199.739
R2 VGND.n6 VGND.t3 155.046
R3 VGND.n3 VGND.t4 54.2862
R4 VGND.n1 VGND.t1 38.5719
R5 VGND.n1 VGND.t0 38.5719
R6 VGND.n6 VGND.n5 25.977
R7 VGND.n3 VGND.t2 25.9346
R8 VGND.n5 VGND.n4 18.4476
R9 VGND.n7 VGND.n6 9.3005
R10 VGND.n5 VGND.n0 9.3005
R11 VGND.n4 VGND.n2 7.25702
R12 VGND.n2 VGND.n0 0.154487
R13 VGND.n7 VGND.n0 0.120292
R14 VGND VGND.n7 0.0213333
R15 X X.n0 592.226
R16 X.n2 X.n0 585
R17 X X.n1 273.365
R18 X.n0 X.t2 26.5955
R19 X.n0 X.t3 26.5955
R20 X.n1 X.t0 24.9236
R21 X.n1 X.t1 24.9236
R22 X.n2 X 7.22631
R23 X X.n2 6.8134
R24 VPWR.n2 VPWR.n1 613.683
R25 VPWR.n4 VPWR.n3 601.773
R26 VPWR.n6 VPWR.t4 249.901
R27 VPWR.n3 VPWR.t3 70.7974
R28 VPWR.n3 VPWR.t2 46.9964
R29 VPWR.n1 VPWR.t1 41.5552
R30 VPWR.n1 VPWR.t0 41.5552
R31 VPWR.n6 VPWR.n5 25.977
R32 VPWR.n5 VPWR.n4 25.224
R33 VPWR.n5 VPWR.n0 9.3005
R34 VPWR.n7 VPWR.n6 9.3005
R35 VPWR.n4 VPWR.n2 7.06091
R36 VPWR.n2 VPWR.n0 0.157826
R37 VPWR.n7 VPWR.n0 0.120292
R38 VPWR VPWR.n7 0.0213333
R39 S.n0 S.t2 269.921
R40 S.n1 S.t3 269.921
R41 S.n0 S.t0 176.733
R42 S.n1 S.t1 176.733
R43 S.n3 S.n2 152
R44 S.n2 S.n1 31.4035
R45 S.n2 S.n0 29.9429
R46 S.n3 S 19.2005
R47 S S.n3 3.70576
R48 A0.n0 A0.t1 367.733
R49 A0.n1 A0.t0 284.283
R50 A0 A0.n0 14.0392
R51 A0.n0 A0 4.95534
R52 A0 A0.n1 3.55606
R53 A0.n1 A0 3.35288
R54 A1.n0 A1.t1 457.024
R55 A1 A1.n0 157.298
R56 A1.n0 A1.t0 135.399
R57 VPB.t1 VPB.t6 511.995
R58 VPB.t0 VPB.t1 334.425
R59 VPB.t6 VPB.t3 331.464
R60 VPB.t4 VPB.t5 248.599
R61 VPB.t2 VPB.t0 248.599
R62 VPB.t3 VPB.t4 213.084
R63 VPB VPB.t2 189.409
R64 VNB.t3 VNB.t6 2776.7
R65 VNB.t2 VNB.t3 1352.75
R66 VNB.t0 VNB.t2 1352.75
R67 VNB.t6 VNB.t4 1210.36
R68 VNB.t4 VNB.t5 1196.12
R69 VNB.t1 VNB.t0 1196.12
R70 VNB VNB.t1 911.327
R71 a_578_47.t0 a_578_47.t1 78.5719
R72 a_288_47.t0 a_288_47.t1 92.8576
R73 a_591_369.t0 a_591_369.t1 64.6411
R74 a_306_369.t0 a_306_369.t1 220.087
R75 a_257_199.t0 a_257_199.n1 284.562
R76 a_257_199.n1 a_257_199.n0 362.825
R77 a_257_199.n0 a_257_199.t2 206.19
R78 a_257_199.n0 a_257_199.t3 299.377
R79 a_257_199.n1 a_257_199.t1 360.752
R80 a_79_21.t1 a_79_21.n0 87.5389
R81 a_79_21.n0 a_79_21.t2 109.231
R82 a_79_21.n0 a_79_21.n3 181.423
R83 a_79_21.n3 a_79_21.n4 765.742
R84 a_79_21.n4 a_79_21.t3 72.3364
R85 a_79_21.n4 a_79_21.t0 53.8677
R86 a_79_21.n1 a_79_21.n2 61.346
R87 a_79_21.n3 a_79_21.n1 159.304
R88 a_79_21.n2 a_79_21.t7 212.081
R89 a_79_21.n2 a_79_21.t5 139.78
R90 a_79_21.n1 a_79_21.t6 212.081
R91 a_79_21.n1 a_79_21.t4 139.78
C0 A0 A1 0.15813f
C1 A0 S 0.08417f
C2 A0 VGND 0.00796188f
C3 A0 VNB 0.0408541f
C4 A0 VPB 0.0313445f
C5 A0 VPWR 0.00821982f
C6 A0 a_257_199.n1 0.15974f
C7 A0 a_79_21.n3 0.06714f
C8 A0.n0 VGND 0.0028877f
C9 A0.n0 VNB 0.0148174f
C10 A0.n0 VPB 0.0113684f
C11 A0.n0 VPWR 0.00298125f
C12 A0.n1 VGND 0.00304846f
C13 A0.n1 VNB 0.0156423f
C14 A0.n1 VPB 0.0120012f
C15 A0.n1 VPWR 0.00314722f
C16 A0.t0 VGND 0.00199253f
C17 A0.t0 VNB 0.0102241f
C18 A0.t0 VPB 0.00784423f
C19 A0.t0 VPWR 0.00205708f
C20 A0.t1 VGND 0.00262944f
C21 A0.t1 VNB 0.0134922f
C22 A0.t1 VPB 0.0103516f
C23 A0.t1 VPWR 0.00271463f
C24 A1 S 0.06624f
C25 A1 VGND 0.0159647f
C26 A1 VNB 0.041246f
C27 A1 VPB 0.0188195f
C28 A1 VPWR 0.00319552f
C29 A1 a_257_199.n1 0.03709f
C30 A1 a_578_47.t1 0.00429f
C31 A1 a_79_21.n3 0.03136f
C32 A1.n0 VGND 0.0183859f
C33 A1.n0 VNB 0.0475013f
C34 A1.n0 VPB 0.0216736f
C35 A1.n0 VPWR 0.00368015f
C36 A1.t0 VGND 0.00382949f
C37 A1.t0 VNB 0.00989376f
C38 A1.t0 VPB 0.00451427f
C39 A1.t0 VPWR 0.000766515f
C40 A1.t1 VGND 0.0114799f
C41 A1.t1 VNB 0.029659f
C42 A1.t1 VPB 0.0135326f
C43 A1.t1 VPWR 0.00229782f
C44 S VGND 0.00888385f
C45 S VNB 0.027706f
C46 S VPB 0.0154245f
C47 S VPWR 0.00514879f
C48 S a_257_199.n1 0.14576f
C49 S a_79_21.n3 0.00187f
C50 S.n0 VGND 0.010876f
C51 S.n0 VNB 0.033919f
C52 S.n0 VPB 0.0188834f
C53 S.n0 VPWR 0.0063034f
C54 S.n1 VGND 0.0109862f
C55 S.n1 VNB 0.0342627f
C56 S.n1 VPB 0.0190748f
C57 S.n1 VPWR 0.00636727f
C58 S.n2 VGND 0.00462896f
C59 S.n2 VNB 0.0144363f
C60 S.n2 VPB 0.00803698f
C61 S.n2 VPWR 0.00268279f
C62 S.n3 VGND 0.00215751f
C63 S.n3 VNB 0.00672859f
C64 S.n3 VPB 0.00374595f
C65 S.n3 VPWR 0.00125042f
C66 S.t0 VGND 0.00355688f
C67 S.t0 VNB 0.0110928f
C68 S.t0 VPB 0.00617561f
C69 S.t0 VPWR 0.00206145f
C70 S.t1 VGND 0.00355688f
C71 S.t1 VNB 0.0110928f
C72 S.t1 VPB 0.00617561f
C73 S.t1 VPWR 0.00206145f
C74 S.t2 VGND 0.00611182f
C75 S.t2 VNB 0.0190609f
C76 S.t2 VPB 0.0106116f
C77 S.t2 VPWR 0.00354221f
C78 S.t3 VGND 0.00611182f
C79 S.t3 VNB 0.0190609f
C80 S.t3 VPB 0.0106116f
C81 S.t3 VPWR 0.00354221f
C82 VGND VNB 0.51261f
C83 VGND VPB 0.01106f
C84 VGND VPWR 0.09224f
C85 VGND X 0.0472931f
C86 VGND X.n0 0.0151535f
C87 VGND X.n1 0.0163719f
C88 VGND X.n2 0.00587391f
C89 VGND X.t0 0.00489028f
C90 VGND X.t1 0.00489028f
C91 VGND X.t2 0.00752352f
C92 VGND X.t3 0.00752352f
C93 VGND a_257_199.n0 0.0182879f
C94 VGND a_257_199.n1 0.0563272f
C95 VGND a_257_199.t0 0.00853485f
C96 VGND a_257_199.t1 0.0080747f
C97 VGND a_257_199.t2 0.00326399f
C98 VGND a_257_199.t3 0.00523131f
C99 VGND a_288_47.t0 0.00108f
C100 VGND a_288_47.t1 0.00108f
C101 VGND a_306_369.t0 0.000745f
C102 VGND a_306_369.t1 0.000745f
C103 VGND a_578_47.t0 0.002575f
C104 VGND a_578_47.t1 0.002575f
C105 VGND a_79_21.n0 0.0285728f
C106 VGND a_79_21.n1 0.0217319f
C107 VGND a_79_21.n2 0.0182268f
C108 VGND a_79_21.n3 0.07637f
C109 VGND a_79_21.n4 0.0197035f
C110 VGND a_79_21.t0 0.00579369f
C111 VGND a_79_21.t1 0.0108326f
C112 VGND a_79_21.t2 0.0126293f
C113 VGND a_79_21.t3 0.0077801f
C114 VGND a_79_21.t4 0.00640151f
C115 VGND a_79_21.t5 0.00640151f
C116 VGND a_79_21.t6 0.0108632f
C117 VGND a_79_21.t7 0.0108632f
C118 VNB VPB 0.87055f
C119 VNB VPWR 0.43044f
C120 VNB X 0.0101478f
C121 VNB X.n0 0.00325152f
C122 VNB X.n1 0.00351297f
C123 VNB X.n2 0.00126038f
C124 VNB X.t0 0.00104932f
C125 VNB X.t1 0.00104932f
C126 VNB X.t2 0.00161434f
C127 VNB X.t3 0.00161434f
C128 VNB a_257_199.n0 0.0335151f
C129 VNB a_257_199.n1 0.103227f
C130 VNB a_257_199.t0 0.0156412f
C131 VNB a_257_199.t1 0.014798f
C132 VNB a_257_199.t2 0.00598169f
C133 VNB a_257_199.t3 0.00958706f
C134 VNB a_79_21.n0 0.0189413f
C135 VNB a_79_21.n1 0.0144063f
C136 VNB a_79_21.n2 0.0120828f
C137 VNB a_79_21.n3 0.0506266f
C138 VNB a_79_21.n4 0.0130617f
C139 VNB a_79_21.t0 0.00384071f
C140 VNB a_79_21.t1 0.00718108f
C141 VNB a_79_21.t2 0.00837213f
C142 VNB a_79_21.t3 0.00515752f
C143 VNB a_79_21.t4 0.00424364f
C144 VNB a_79_21.t5 0.00424364f
C145 VNB a_79_21.t6 0.00720132f
C146 VNB a_79_21.t7 0.00720132f
C147 VPB VPWR 0.10511f
C148 VPB X 0.00197342f
C149 VPB X.n0 0.000632318f
C150 VPB X.n1 0.000683161f
C151 VPB X.n2 0.000245104f
C152 VPB X.t0 0.000204059f
C153 VPB X.t1 0.000204059f
C154 VPB X.t2 0.000313938f
C155 VPB X.t3 0.000313938f
C156 VPB a_257_199.n0 0.0198853f
C157 VPB a_257_199.n1 0.0612471f
C158 VPB a_257_199.t0 0.00928032f
C159 VPB a_257_199.t1 0.00877998f
C160 VPB a_257_199.t2 0.00354908f
C161 VPB a_257_199.t3 0.00568823f
C162 VPB a_79_21.n0 0.00902904f
C163 VPB a_79_21.n1 0.00686729f
C164 VPB a_79_21.n2 0.0057597f
C165 VPB a_79_21.n3 0.024133f
C166 VPB a_79_21.n4 0.00622633f
C167 VPB a_79_21.t0 0.00183081f
C168 VPB a_79_21.t1 0.00342312f
C169 VPB a_79_21.t2 0.00399088f
C170 VPB a_79_21.t3 0.00245852f
C171 VPB a_79_21.t4 0.00202288f
C172 VPB a_79_21.t5 0.00202288f
C173 VPB a_79_21.t6 0.00343277f
C174 VPB a_79_21.t7 0.00343277f
C175 VPWR X 0.0645141f
C176 VPWR X.n0 0.0206714f
C177 VPWR X.n1 0.0223335f
C178 VPWR X.n2 0.0080128f
C179 VPWR X.t0 0.006671f
C180 VPWR X.t1 0.006671f
C181 VPWR X.t2 0.0102631f
C182 VPWR X.t3 0.0102631f
C183 VPWR a_257_199.n0 0.0273531f
C184 VPWR a_257_199.n1 0.0842479f
C185 VPWR a_257_199.t0 0.0127655f
C186 VPWR a_257_199.t1 0.0120772f
C187 VPWR a_257_199.t2 0.00488191f
C188 VPWR a_257_199.t3 0.0078244f
C189 VPWR a_306_369.t0 0.00347f
C190 VPWR a_306_369.t1 0.00347f
C191 VPWR a_591_369.t0 0.003195f
C192 VPWR a_591_369.t1 0.003195f
C193 VPWR a_79_21.n0 0.03088f
C194 VPWR a_79_21.n1 0.0234866f
C195 VPWR a_79_21.n2 0.0196986f
C196 VPWR a_79_21.n3 0.0825366f
C197 VPWR a_79_21.n4 0.0212945f
C198 VPWR a_79_21.t0 0.00626151f
C199 VPWR a_79_21.t1 0.0117073f
C200 VPWR a_79_21.t2 0.0136491f
C201 VPWR a_79_21.t3 0.00840832f
C202 VPWR a_79_21.t4 0.00691841f
C203 VPWR a_79_21.t5 0.00691841f
C204 VPWR a_79_21.t6 0.0117403f
C205 VPWR a_79_21.t7 0.0117403f
C206 X a_257_199.n1 0.00274f
C207 X a_79_21.n3 0.1691f
C208 a_257_199.n1 a_306_369.t1 0.01024f
C209 a_257_199.n1 a_591_369.t1 0.00548f
C210 a_257_199.n1 a_79_21.n3 0.28482f
C211 a_288_47.t1 a_79_21.n3 0.00727f
C212 a_306_369.t1 a_79_21.n3 0.02104f
C213 a_591_369.t1 a_79_21.n3 0.0015f
.ends
