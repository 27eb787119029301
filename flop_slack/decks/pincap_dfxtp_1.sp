* inv_1 driving a sky130_fd_sc_hd__dfxtp_1 pin, beside inv_1 driving a capacitor
* The capacitor that gives the second inverter the same delay is a second measure of
* the pin's capacitance.
.param vdd=1.8 cx=1f clk_level=0 d_level=0 in_t1=1 in_t2=2 in_t3=3 in_t4=4

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 PWL(0 0 {in_t1} 0 {in_t2} {vdd} {in_t3} {vdd} {in_t4} 0)
Vclk clk 0 {clk_level*vdd}
Vd d 0 {d_level*vdd}

Xdrive_clk in vgnd vgnd vpwr vpwr pin_clk sky130_fd_sc_hd__inv_1
Xdrive_d in vgnd vgnd vpwr vpwr pin_d sky130_fd_sc_hd__inv_1
Xdrive_cap in vgnd vgnd vpwr vpwr load sky130_fd_sc_hd__inv_1
Cx load 0 {cx}
Xflop_clk pin_clk d vgnd vgnd vpwr vpwr q_clk sky130_fd_sc_hd__dfxtp_1
Xflop_d clk pin_d vgnd vgnd vpwr vpwr q_d sky130_fd_sc_hd__dfxtp_1

.save v(in) v(pin_clk) v(pin_d) v(load)
