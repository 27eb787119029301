* sky130_fd_sc_hd__clkbuf_4 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 VPWR.t3 A.t1 a_27_47.t1 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.265 ps=2.53 w=1 l=0.15 nrd=0 nrs=0
X1 VGND.t1 a_27_47.t2 X.t3 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0588 ps=0.7 w=0.42 l=0.15 nrd=0 nrs=0
X2 VGND.t3 a_27_47.t4 X.t5 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15 nrd=0 nrs=0
X3 X.t2 a_27_47.t7 VPWR.t2 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15 nrd=0 nrs=0
X4 X.t4 a_27_47.t3 VGND.t2 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15 nrd=0 nrs=0
X5 VGND.t0 A.t0 a_27_47.t0 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.07035 pd=0.755 as=0.1113 ps=1.37 w=0.42 l=0.15 nrd=0 nrs=0
X6 VPWR.t4 a_27_47.t6 X.t7 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.14 ps=1.28 w=1 l=0.15 nrd=0 nrs=0
X7 X.t6 a_27_47.t5 VGND.t4 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.07035 ps=0.755 w=0.42 l=0.15 nrd=0 nrs=0
X8 X.t1 a_27_47.t9 VPWR.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.165 ps=1.33 w=1 l=0.15 nrd=0 nrs=0
X9 VPWR.t0 a_27_47.t8 X.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15 nrd=0 nrs=0
R0 VGND.n1 VGND.t1 249.87
R1 VGND.n3 VGND.n2 205.078
R2 VGND.n6 VGND.n5 203.619
R3 VGND.n5 VGND.t4 55.7148
R4 VGND.n2 VGND.t2 40.0005
R5 VGND.n2 VGND.t3 40.0005
R6 VGND.n5 VGND.t0 40.0005
R7 VGND.n4 VGND.n3 24.4711
R8 VGND.n6 VGND.n4 24.0946
R9 VGND.n4 VGND.n0 9.3005
R10 VGND.n7 VGND.n6 7.27268
R11 VGND.n3 VGND.n1 6.71867
R12 VGND.n1 VGND.n0 0.647964
R13 VGND.n7 VGND.n0 0.146586
R14 VGND VGND.n7 0.116801
R15 X.n5 X.n3 647.148
R16 X.n2 X.n0 243.627
R17 X.n2 X.n1 200.262
R18 X.n5 X.n4 194.441
R19 X.n0 X.t5 40.0005
R20 X.n0 X.t6 40.0005
R21 X.n1 X.t3 40.0005
R22 X.n1 X.t4 40.0005
R23 X.n4 X.t7 27.5805
R24 X.n4 X.t2 27.5805
R25 X.n3 X.t0 27.5805
R26 X.n3 X.t1 27.5805
R27 X X.n6 19.2609
R28 X.n6 X.n5 15.5262
R29 X.n7 X 9.00791
R30 X.n7 X.n2 6.77697
R31 X.n6 X 2.70819
R32 X X.n7 1.73877
R33 VPWR.n4 VPWR.n3 604.076
R34 VPWR.n2 VPWR.t4 350.644
R35 VPWR.n6 VPWR.n1 311.659
R36 VPWR.n1 VPWR.t1 37.4305
R37 VPWR.n1 VPWR.t3 27.5805
R38 VPWR.n3 VPWR.t2 27.5805
R39 VPWR.n3 VPWR.t0 27.5805
R40 VPWR.n5 VPWR.n4 24.4711
R41 VPWR.n6 VPWR.n5 20.7064
R42 VPWR.n5 VPWR.n0 9.3005
R43 VPWR.n7 VPWR.n6 7.30743
R44 VPWR.n4 VPWR.n2 6.71867
R45 VPWR.n2 VPWR.n0 0.647964
R46 VPWR.n7 VPWR.n0 0.146144
R47 VPWR VPWR.n7 0.117248
R48 A.n0 A.t1 238.59
R49 A.n0 A.t0 203.244
R50 A A.n0 154.012
R51 VPB.t4 VPB.t1 284.113
R52 VPB.t2 VPB.t3 254.518
R53 VPB.t0 VPB.t2 254.518
R54 VPB.t1 VPB.t0 254.518
R55 VPB VPB.t4 195.327
R56 VNB.t4 VNB.t3 1381.23
R57 VNB.t1 VNB.t0 1224.6
R58 VNB.t2 VNB.t1 1224.6
R59 VNB.t3 VNB.t2 1224.6
R60 VNB VNB.t4 939.807
R61 a_27_47.t0 a_27_47.n11 304.067
R62 a_27_47.n2 a_27_47.n1 152
R63 a_27_47.n10 a_27_47.n9 152
R64 a_27_47.n11 a_27_47.n10 82.4476
R65 a_27_47.n10 a_27_47.n2 25.6005
R66 a_27_47.n2 a_27_47.n0 177.601
R67 a_27_47.n9 a_27_47.n6 49.0769
R68 a_27_47.n9 a_27_47.n5 25.415
R69 a_27_47.n5 a_27_47.n7 0.876864
R70 a_27_47.n7 a_27_47.n1 33.3023
R71 a_27_47.n1 a_27_47.n4 41.1896
R72 a_27_47.n4 a_27_47.n8 0.876864
R73 a_27_47.n8 a_27_47.n0 17.5278
R74 a_27_47.n0 a_27_47.n3 56.9641
R75 a_27_47.n8 a_27_47.t3 184.768
R76 a_27_47.n7 a_27_47.t4 184.768
R77 a_27_47.n6 a_27_47.t5 184.768
R78 a_27_47.n6 a_27_47.t9 223.19
R79 a_27_47.n5 a_27_47.t8 221.72
R80 a_27_47.n4 a_27_47.t7 221.72
R81 a_27_47.n3 a_27_47.t2 185.38
R82 a_27_47.n3 a_27_47.t6 221.72
R83 a_27_47.n11 a_27_47.t1 416.464
C0 A VGND 0.015632f
C1 A VNB 0.0414363f
C2 A VPB 0.0116596f
C3 A VPWR 0.00796294f
C4 A X 0.01395f
C5 A a_27_47.n11 0.19501f
C6 A.n0 VGND 0.0136764f
C7 A.n0 VNB 0.0362523f
C8 A.n0 VPB 0.0102009f
C9 A.n0 VPWR 0.00696672f
C10 A.t0 VGND 0.00486848f
C11 A.t0 VNB 0.012905f
C12 A.t0 VPB 0.0036313f
C13 A.t0 VPWR 0.00248f
C14 A.t1 VGND 0.00891314f
C15 A.t1 VNB 0.0236263f
C16 A.t1 VPB 0.00664814f
C17 A.t1 VPWR 0.00454035f
C18 VGND VNB 0.35695f
C19 VGND VPB 0.00583f
C20 VGND VPWR 0.05704f
C21 VGND X 0.0223527f
C22 VGND X.n0 0.0106331f
C23 VGND X.n1 0.00665353f
C24 VGND X.n2 0.0376703f
C25 VGND X.n3 0.0163839f
C26 VGND X.n4 0.0146375f
C27 VGND X.n5 0.0453062f
C28 VGND X.n6 0.0146402f
C29 VGND X.n7 0.00781125f
C30 VGND X.t0 0.00714987f
C31 VGND X.t1 0.00714987f
C32 VGND X.t2 0.00714987f
C33 VGND X.t3 0.00300294f
C34 VGND X.t4 0.00300294f
C35 VGND X.t5 0.00300294f
C36 VGND X.t6 0.00300294f
C37 VGND X.t7 0.00714987f
C38 VGND a_27_47.n0 0.0036472f
C39 VGND a_27_47.n1 0.00319788f
C40 VGND a_27_47.n10 0.00777417f
C41 VGND a_27_47.n11 0.0364277f
C42 VGND a_27_47.n2 0.00583151f
C43 VGND a_27_47.n3 0.00879878f
C44 VGND a_27_47.n4 0.0046374f
C45 VGND a_27_47.n5 0.00396006f
C46 VGND a_27_47.n6 0.0084664f
C47 VGND a_27_47.n7 0.00382733f
C48 VGND a_27_47.n8 0.00314998f
C49 VGND a_27_47.n9 0.00319788f
C50 VGND a_27_47.t0 0.00794004f
C51 VGND a_27_47.t1 0.0121496f
C52 VGND a_27_47.t2 0.00302669f
C53 VGND a_27_47.t3 0.00301726f
C54 VGND a_27_47.t4 0.00301726f
C55 VGND a_27_47.t5 0.00301726f
C56 VGND a_27_47.t6 0.00587031f
C57 VGND a_27_47.t7 0.00587031f
C58 VGND a_27_47.t8 0.00587031f
C59 VGND a_27_47.t9 0.00589465f
C60 VNB VPB 0.60476f
C61 VNB VPWR 0.30389f
C62 VNB X 0.00691211f
C63 VNB X.n0 0.00328808f
C64 VNB X.n1 0.00205747f
C65 VNB X.n2 0.0116488f
C66 VNB X.n3 0.00506638f
C67 VNB X.n4 0.00452636f
C68 VNB X.n5 0.01401f
C69 VNB X.n6 0.00452717f
C70 VNB X.n7 0.00241547f
C71 VNB X.t0 0.00221095f
C72 VNB X.t1 0.00221095f
C73 VNB X.t2 0.00221095f
C74 VNB X.t3 0.000928597f
C75 VNB X.t4 0.000928597f
C76 VNB X.t5 0.000928597f
C77 VNB X.t6 0.000928597f
C78 VNB X.t7 0.00221095f
C79 VNB a_27_47.n0 0.00994162f
C80 VNB a_27_47.n1 0.00871684f
C81 VNB a_27_47.n10 0.021191f
C82 VNB a_27_47.n11 0.0992955f
C83 VNB a_27_47.n2 0.0158957f
C84 VNB a_27_47.n3 0.0239839f
C85 VNB a_27_47.n4 0.0126407f
C86 VNB a_27_47.n5 0.0107944f
C87 VNB a_27_47.n6 0.0230779f
C88 VNB a_27_47.n7 0.0104326f
C89 VNB a_27_47.n8 0.0085863f
C90 VNB a_27_47.n9 0.00871684f
C91 VNB a_27_47.t0 0.0216431f
C92 VNB a_27_47.t1 0.0331177f
C93 VNB a_27_47.t2 0.00825022f
C94 VNB a_27_47.t3 0.00822451f
C95 VNB a_27_47.t4 0.00822451f
C96 VNB a_27_47.t5 0.00822451f
C97 VNB a_27_47.t6 0.0160014f
C98 VNB a_27_47.t7 0.0160014f
C99 VNB a_27_47.t8 0.0160014f
C100 VNB a_27_47.t9 0.0160678f
C101 VPB VPWR 0.06687f
C102 VPB X 0.00125431f
C103 VPB X.n0 0.000596673f
C104 VPB X.n1 0.000373359f
C105 VPB X.n2 0.00211385f
C106 VPB X.n3 0.000919373f
C107 VPB X.n4 0.000821377f
C108 VPB X.n5 0.00254233f
C109 VPB X.n6 0.000821525f
C110 VPB X.n7 0.000438324f
C111 VPB X.t0 0.000401211f
C112 VPB X.t1 0.000401211f
C113 VPB X.t2 0.000401211f
C114 VPB X.t3 0.000168508f
C115 VPB X.t4 0.000168508f
C116 VPB X.t5 0.000168508f
C117 VPB X.t6 0.000168508f
C118 VPB X.t7 0.000401211f
C119 VPB a_27_47.n0 0.0035068f
C120 VPB a_27_47.n1 0.00307477f
C121 VPB a_27_47.n10 0.0074749f
C122 VPB a_27_47.n11 0.0350254f
C123 VPB a_27_47.n2 0.00560702f
C124 VPB a_27_47.n3 0.00846007f
C125 VPB a_27_47.n4 0.00445889f
C126 VPB a_27_47.n5 0.00380761f
C127 VPB a_27_47.n6 0.00814048f
C128 VPB a_27_47.n7 0.00368f
C129 VPB a_27_47.n8 0.00302872f
C130 VPB a_27_47.n9 0.00307477f
C131 VPB a_27_47.t0 0.00763439f
C132 VPB a_27_47.t1 0.0116819f
C133 VPB a_27_47.t2 0.00291018f
C134 VPB a_27_47.t3 0.00290111f
C135 VPB a_27_47.t4 0.00290111f
C136 VPB a_27_47.t5 0.00290111f
C137 VPB a_27_47.t6 0.00564433f
C138 VPB a_27_47.t7 0.00564433f
C139 VPB a_27_47.t8 0.00564433f
C140 VPB a_27_47.t9 0.00566774f
C141 VPWR X 0.0327162f
C142 VPWR X.n0 0.0155631f
C143 VPWR X.n1 0.00973835f
C144 VPWR X.n2 0.0551357f
C145 VPWR X.n3 0.0239801f
C146 VPWR X.n4 0.021424f
C147 VPWR X.n5 0.0663118f
C148 VPWR X.n6 0.0214279f
C149 VPWR X.n7 0.0114328f
C150 VPWR X.t0 0.0104648f
C151 VPWR X.t1 0.0104648f
C152 VPWR X.t2 0.0104648f
C153 VPWR X.t3 0.00439521f
C154 VPWR X.t4 0.00439521f
C155 VPWR X.t5 0.00439521f
C156 VPWR X.t6 0.00439521f
C157 VPWR X.t7 0.0104648f
C158 VPWR a_27_47.n0 0.00542134f
C159 VPWR a_27_47.n1 0.00475345f
C160 VPWR a_27_47.n10 0.0115558f
C161 VPWR a_27_47.n11 0.0541476f
C162 VPWR a_27_47.n2 0.00866818f
C163 VPWR a_27_47.n3 0.0130789f
C164 VPWR a_27_47.n4 0.00689322f
C165 VPWR a_27_47.n5 0.00588638f
C166 VPWR a_27_47.n6 0.0125848f
C167 VPWR a_27_47.n7 0.00568909f
C168 VPWR a_27_47.n8 0.00468226f
C169 VPWR a_27_47.n9 0.00475345f
C170 VPWR a_27_47.t0 0.0118024f
C171 VPWR a_27_47.t1 0.0180597f
C172 VPWR a_27_47.t2 0.00449899f
C173 VPWR a_27_47.t3 0.00448497f
C174 VPWR a_27_47.t4 0.00448497f
C175 VPWR a_27_47.t5 0.00448497f
C176 VPWR a_27_47.t6 0.00872586f
C177 VPWR a_27_47.t7 0.00872586f
C178 VPWR a_27_47.t8 0.00872586f
C179 VPWR a_27_47.t9 0.00876204f
C180 X a_27_47.n11 0.32923f
.ends
