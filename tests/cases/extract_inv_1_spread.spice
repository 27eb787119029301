* resistance pass before its capacitors are rebuilt from the C-only pass
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 120
R1 A A.t1 140
R2 Y Y.n0 2
R3 Y.n0 Y.t0 60
R4 Y.n0 Y.t1 80
C0 Y.n0 VNB 9f
C1 A Y 0.9f
.ends
