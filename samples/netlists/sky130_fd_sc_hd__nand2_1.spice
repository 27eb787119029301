* sky130_fd_sc_hd__nand2_1 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR.t0 A.t1 Y.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0
X1 Y.t1 A.t0 a_113_47.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0
X2 a_113_47.t0 B.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0
X3 Y.t2 B.t1 VPWR.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0
R0 VGND VGND.t0 158.046
R1 Y Y.n0 237.577
R2 Y.n1 Y.t1 140.53
R3 Y.n0 Y.t0 26.5955
R4 Y.n0 Y.t2 26.5955
R5 Y.n1 Y 16.5652
R6 Y Y.n1 9.03579
R7 Y.n1 Y 1.72748
R8 VPWR.n0 VPWR.t0 256.344
R9 VPWR.n0 VPWR.t1 254.13
R10 VPWR VPWR.n0 0.493374
R11 A.n0 A.t1 230.155
R12 A.n0 A.t0 157.856
R13 A A.n0 154.102
R14 B.n0 B.t1 229.369
R15 B B.n0 157.927
R16 B.n0 B.t0 157.07
R17 VPB.t0 VPB.t1 248.599
R18 VPB VPB.t0 207.166
R19 VNB.t0 VNB.t1 1196.12
R20 VNB VNB.t0 996.764
R21 a_113_47.t0 a_113_47.t1 49.8467
C0 A B 0.05096f
C1 A VGND 0.00164504f
C2 A VNB 0.0190592f
C3 A VPB 0.00656628f
C4 A VPWR 0.00833266f
C5 A Y 0.08548f
C6 A.n0 VGND 0.00424087f
C7 A.n0 VNB 0.0491343f
C8 A.n0 VPB 0.0169277f
C9 A.n0 VPWR 0.0214814f
C10 A.t0 VGND 0.00138534f
C11 A.t0 VNB 0.0160504f
C12 A.t0 VPB 0.0055297f
C13 A.t0 VPWR 0.00701723f
C14 A.t1 VGND 0.00221874f
C15 A.t1 VNB 0.0257061f
C16 A.t1 VPB 0.00885627f
C17 A.t1 VPWR 0.0112387f
C18 B VGND 0.009761f
C19 B VNB 0.0202164f
C20 B VPB 0.00701034f
C21 B VPWR 0.00923707f
C22 B Y 0.04807f
C23 B.n0 VGND 0.0245694f
C24 B.n0 VNB 0.0508867f
C25 B.n0 VPB 0.0176457f
C26 B.n0 VPWR 0.0232506f
C27 B.t0 VGND 0.00771217f
C28 B.t0 VNB 0.015973f
C29 B.t0 VPB 0.00553887f
C30 B.t0 VPWR 0.00729821f
C31 B.t1 VGND 0.0123574f
C32 B.t1 VNB 0.025594f
C33 B.t1 VPB 0.00887509f
C34 B.t1 VPWR 0.0116941f
C35 VGND VNB 0.23154f
C36 VGND VPB 0.0044f
C37 VGND VPWR 0.03219f
C38 VGND Y 0.0387098f
C39 VGND Y.n0 0.0208794f
C40 VGND Y.n1 0.0490141f
C41 VGND Y.t0 0.00720484f
C42 VGND Y.t1 0.015987f
C43 VGND Y.t2 0.00720484f
C44 VGND a_113_47.t0 0.001005f
C45 VGND a_113_47.t1 0.001005f
C46 VNB VPB 0.33898f
C47 VNB VPWR 0.24021f
C48 VNB Y 0.0155006f
C49 VNB Y.n0 0.00836079f
C50 VNB Y.n1 0.0196268f
C51 VNB Y.t0 0.00288505f
C52 VNB Y.t1 0.00640169f
C53 VNB Y.t2 0.00288505f
C54 VPB VPWR 0.05574f
C55 VPB Y 0.00172105f
C56 VPB Y.n0 0.000928309f
C57 VPB Y.n1 0.00217919f
C58 VPB Y.t0 0.00032033f
C59 VPB Y.t1 0.000710787f
C60 VPB Y.t2 0.00032033f
C61 VPWR Y 0.058903f
C62 VPWR Y.n0 0.0317713f
C63 VPWR Y.n1 0.0745825f
C64 VPWR Y.t0 0.0109633f
C65 VPWR Y.t1 0.0243266f
C66 VPWR Y.t2 0.0109633f
C67 Y a_113_47.t1 0.00937f
.ends
