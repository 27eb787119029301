* sky130_fd_sc_hd__inv_1 from sky130A layout, Magic RC extraction with C-only capacitance
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0
X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0
R0 VGND VGND.t0 166.951
R1 Y.n0 Y.t1 235.56
R2 Y Y.t0 152.889
R3 Y Y.n0 2.22659
R4 Y.n0 Y 1.55202
R5 VPWR VPWR.t0 264.904
R6 A.n0 A.t1 230.576
R7 A A.n0 158.667
R8 A.n0 A.t0 158.275
R9 VPB VPB.t0 350.853
R10 VNB VNB.t0 1612.5
C0 A VGND 0.00780019f
C1 A VNB 0.0217597f
C2 A VPB 0.00737157f
C3 A VPWR 0.00747791f
C4 A Y 0.0476f
C5 A.n0 VGND 0.021456f
C6 A.n0 VNB 0.0598546f
C7 A.n0 VPB 0.020277f
C8 A.n0 VPWR 0.0205695f
C9 A.t0 VGND 0.00708281f
C10 A.t0 VNB 0.0197585f
C11 A.t0 VPB 0.00669361f
C12 A.t0 VPWR 0.00679017f
C13 A.t1 VGND 0.011341f
C14 A.t1 VNB 0.0316372f
C15 A.t1 VPB 0.0107178f
C16 A.t1 VPWR 0.0108724f
C17 VGND VNB 0.24421f
C18 VGND VPB 0.01319f
C19 VGND VPWR 0.03401f
C20 VGND Y 0.0306227f
C21 VGND Y.n0 0.0307686f
C22 VGND Y.t0 0.0151749f
C23 VGND Y.t1 0.0232938f
C24 VNB VPB 0.33898f
C25 VNB VPWR 0.20582f
C26 VNB Y 0.0294696f
C27 VNB Y.n0 0.0296101f
C28 VNB Y.t0 0.0146036f
C29 VNB Y.t1 0.0224167f
C30 VPB VPWR 0.06649f
C31 VPB Y 0.00544008f
C32 VPB Y.n0 0.005466f
C33 VPB Y.t0 0.00269581f
C34 VPB Y.t1 0.00413811f
C35 VPWR Y 0.0391262f
C36 VPWR Y.n0 0.0393127f
C37 VPWR Y.t0 0.0193888f
C38 VPWR Y.t1 0.0297622f
.ends
