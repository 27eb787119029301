* sky130_fd_sc_hd__a21oi_1 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_199_47.t0 A1.t0 Y.t1 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.09588 pd=0.945 as=0.091 ps=0.93 w=0.65 l=0.15 nrd=0 nrs=0
X1 a_113_297.t1 A2.t1 VPWR.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.1475 ps=1.295 w=1 l=0.15 nrd=0 nrs=0
X2 Y.t0 B1.t0 VGND.t0 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.17225 ps=1.83 w=0.65 l=0.15 nrd=0 nrs=0
X3 VPWR.t0 A1.t1 a_113_297.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1475 pd=1.295 as=0.14 ps=1.28 w=1 l=0.15 nrd=0 nrs=0
X4 a_113_297.t2 B1.t1 Y.t2 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15 nrd=0 nrs=0
X5 VGND.t1 A2.t0 a_199_47.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.09588 ps=0.945 w=0.65 l=0.15 nrd=0 nrs=0
R0 VGND.n0 VGND.t0 288
R1 VGND.n0 VGND.t1 240.708
R2 VGND VGND.n0 0.160744
R3 VPWR VPWR.n0 614.966
R4 VPWR.n0 VPWR.t1 30.5355
R5 VPWR.n0 VPWR.t0 27.5805
R6 Y.n1 Y.t2 358.224
R7 Y Y.n0 270.289
R8 Y.n0 Y.t1 25.8467
R9 Y.n0 Y.t0 25.8467
R10 Y.n1 Y 8.33467
R11 Y Y.n1 7.34578
R12 A2.n0 A2.t1 231.017
R13 A2.n0 A2.t0 158.716
R14 A2 A2.n0 154.387
R15 A1.n0 A1.t1 241.536
R16 A1.n0 A1.t0 169.237
R17 A1 A1.n0 156.655
R18 B1.n0 B1.t1 229.369
R19 B1.n0 B1.t0 157.07
R20 B1 B1.n0 154.934
R21 VPB.t0 VPB.t1 263.397
R22 VPB.t2 VPB.t0 254.518
R23 VPB VPB.t2 204.207
R24 VNB.t0 VNB.t1 1267.31
R25 VNB.t2 VNB.t0 1224.6
R26 VNB VNB.t2 982.524
R27 a_199_47.t0 a_199_47.t1 54.462
R28 a_113_297.n0 a_113_297.t2 27.5805
R29 a_113_297.t0 a_113_297.n0 27.5805
R30 a_113_297.n0 a_113_297.t1 538.659
C0 A1 A2 0.09123f
C1 A1 B1 0.05184f
C2 A1 VGND 0.035093f
C3 A1 VNB 0.0292232f
C4 A1 VPB 0.0118792f
C5 A1 VPWR 0.00692768f
C6 A1 Y 0.08125f
C7 A1 a_113_297.t1 0.05001f
C8 A1 a_199_47.t1 0.00917f
C9 A1.n0 VGND 0.0194931f
C10 A1.n0 VNB 0.0162326f
C11 A1.n0 VPB 0.00659854f
C12 A1.n0 VPWR 0.00384811f
C13 A1.t0 VGND 0.00901596f
C14 A1.t0 VNB 0.0075079f
C15 A1.t0 VPB 0.00305196f
C16 A1.t0 VPWR 0.00177983f
C17 A1.t1 VGND 0.0143579f
C18 A1.t1 VNB 0.0119563f
C19 A1.t1 VPB 0.00486026f
C20 A1.t1 VPWR 0.00283438f
C21 A2 VGND 0.00984116f
C22 A2 VNB 0.0220113f
C23 A2 VPB 0.00741468f
C24 A2 VPWR 0.00292371f
C25 A2 Y 0.00122f
C26 A2 a_113_297.t1 0.04762f
C27 A2.n0 VGND 0.0210887f
C28 A2.n0 VNB 0.0471684f
C29 A2.n0 VPB 0.015889f
C30 A2.n0 VPWR 0.00626525f
C31 A2.t0 VGND 0.00713248f
C32 A2.t0 VNB 0.015953f
C33 A2.t0 VPB 0.00537387f
C34 A2.t0 VPWR 0.00211899f
C35 A2.t1 VGND 0.0114176f
C36 A2.t1 VNB 0.0255374f
C37 A2.t1 VPB 0.00860245f
C38 A2.t1 VPWR 0.00339206f
C39 B1 VGND 0.012147f
C40 B1 VNB 0.035895f
C41 B1 VPB 0.0108292f
C42 B1 VPWR 0.00374162f
C43 B1 Y 0.1126f
C44 B1 a_113_297.t1 0.00758f
C45 B1.n0 VGND 0.0172614f
C46 B1.n0 VNB 0.0510083f
C47 B1.n0 VPB 0.0153888f
C48 B1.n0 VPWR 0.005317f
C49 B1.t0 VGND 0.0054534f
C50 B1.t0 VNB 0.0161151f
C51 B1.t0 VPB 0.00486178f
C52 B1.t0 VPWR 0.0016798f
C53 B1.t1 VGND 0.00873814f
C54 B1.t1 VNB 0.0258216f
C55 B1.t1 VPB 0.00779017f
C56 B1.t1 VPWR 0.00269159f
C57 VGND VNB 0.28505f
C58 VGND VPB 0.00548f
C59 VGND VPWR 0.03696f
C60 VGND Y 0.0346864f
C61 VGND Y.n0 0.0102533f
C62 VGND Y.n1 0.000590885f
C63 VGND Y.t0 0.00289084f
C64 VGND Y.t1 0.00289084f
C65 VGND Y.t2 0.0142477f
C66 VGND a_113_297.n0 0.00324968f
C67 VGND a_113_297.t0 0.000464559f
C68 VGND a_113_297.t1 0.0046412f
C69 VGND a_113_297.t2 0.000464559f
C70 VGND a_199_47.t0 0.00249f
C71 VGND a_199_47.t1 0.00249f
C72 VNB VPB 0.42757f
C73 VNB VPWR 0.20747f
C74 VNB Y 0.0287978f
C75 VNB Y.n0 0.00851263f
C76 VNB Y.n1 0.000490571f
C77 VNB Y.t0 0.00240006f
C78 VNB Y.t1 0.00240006f
C79 VNB Y.t2 0.0118289f
C80 VNB a_113_297.n0 0.0125271f
C81 VNB a_113_297.t0 0.00179082f
C82 VNB a_113_297.t1 0.0178912f
C83 VNB a_113_297.t2 0.00179082f
C84 VPB VPWR 0.04551f
C85 VPB Y 0.00774572f
C86 VPB Y.n0 0.00228964f
C87 VPB Y.n1 0.000131949f
C88 VPB Y.t0 0.000645544f
C89 VPB Y.t1 0.000645544f
C90 VPB Y.t2 0.00318161f
C91 VPB a_113_297.n0 0.0039792f
C92 VPB a_113_297.t0 0.000568848f
C93 VPB a_113_297.t1 0.0056831f
C94 VPB a_113_297.t2 0.000568848f
C95 VPWR Y 0.0237027f
C96 VPWR Y.n0 0.00700654f
C97 VPWR Y.n1 0.000403777f
C98 VPWR Y.t0 0.00197543f
C99 VPWR Y.t1 0.00197543f
C100 VPWR Y.t2 0.00973608f
C101 VPWR a_113_297.n0 0.0654394f
C102 VPWR a_113_297.t0 0.00935492f
C103 VPWR a_113_297.t1 0.0934607f
C104 VPWR a_113_297.t2 0.00935492f
C105 Y a_113_297.t1 0.09093f
C106 Y a_199_47.t1 0.00151f
.ends
