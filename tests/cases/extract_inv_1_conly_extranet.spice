* C-only reference with a capacitor between two nets the RC netlist does not have
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A VGND 0.2f
C1 A VNB 0.1f
C2 A VPB 0.1f
C3 A Y 0.3f
C4 Y VGND 0.25f
C5 Y VPWR 0.25f
C6 VGND VPWR 0.05f
C7 a_91_47# a_91_199# 0.01f
.ends
