* sky130_fd_sc_hd__dfrtp_2 ports over a continuation line, devices left out
.subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B
+ VGND VNB VPB VPWR Q
.ends
