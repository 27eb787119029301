* capacitor between two nets the C-only pass does not have
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0
X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0
R0 A A.t0 120
R1 A A.t1 140
R2 Y Y.t0 60
R3 Y Y.t1 80
C0 A VGND 0.2f
C1 A.t0 VNB 0.1f
C2 A.t1 VPB 0.1f
C3 A Y 0.3f
C4 Y.t0 VGND 0.25f
C5 Y.t1 VPWR 0.25f
C6 VGND VPWR 0.05f
C7 a_91_47# a_91_199# 0.01f
.ends
