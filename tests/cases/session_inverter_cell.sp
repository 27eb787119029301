* sky130_fd_sc_hd__inv_1 devices, without parasitics
.subckt session_inverter a y vpwr vgnd
X0 vgnd a y vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 vpwr a y vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
