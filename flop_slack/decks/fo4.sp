* FO4 inverter chain, sky130_fd_sc_hd__inv_1
* Every stage drives four inv_1 inputs, so the measured stage (n2 to n3) sees an FO4
* slew at its input and an FO4 load at its output.
.param vdd=1.8 in_t1=1 in_t2=2 in_t3=3 in_t4=4

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 PWL(0 0 {in_t1} 0 {in_t2} {vdd} {in_t3} {vdd} {in_t4} 0)

X1 in vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__inv_1
X2 n1 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__inv_1
X3 n2 vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__inv_1
X4 n3 vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__inv_1
X5 n4 vgnd vgnd vpwr vpwr n5 sky130_fd_sc_hd__inv_1
Xl1a n1 vgnd vgnd vpwr vpwr o1a sky130_fd_sc_hd__inv_1
Xl1b n1 vgnd vgnd vpwr vpwr o1b sky130_fd_sc_hd__inv_1
Xl1c n1 vgnd vgnd vpwr vpwr o1c sky130_fd_sc_hd__inv_1
Xl2a n2 vgnd vgnd vpwr vpwr o2a sky130_fd_sc_hd__inv_1
Xl2b n2 vgnd vgnd vpwr vpwr o2b sky130_fd_sc_hd__inv_1
Xl2c n2 vgnd vgnd vpwr vpwr o2c sky130_fd_sc_hd__inv_1
Xl3a n3 vgnd vgnd vpwr vpwr o3a sky130_fd_sc_hd__inv_1
Xl3b n3 vgnd vgnd vpwr vpwr o3b sky130_fd_sc_hd__inv_1
Xl3c n3 vgnd vgnd vpwr vpwr o3c sky130_fd_sc_hd__inv_1
Xl4a n4 vgnd vgnd vpwr vpwr o4a sky130_fd_sc_hd__inv_1
Xl4b n4 vgnd vgnd vpwr vpwr o4b sky130_fd_sc_hd__inv_1
Xl4c n4 vgnd vgnd vpwr vpwr o4c sky130_fd_sc_hd__inv_1

.save v(n2) v(n3)
