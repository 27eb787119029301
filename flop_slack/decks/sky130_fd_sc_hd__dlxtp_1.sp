* sky130_fd_sc_hd__dlxtp_1 characterisation bench
* GATE is driven by the gate source.
* Pins are driven by ideal straight ramps. Each source takes its breakpoints from
* .param values so that one loaded circuit serves every measurement of the cell.
.param vdd=1.8 cload=1f
.param gate_t1=1 gate_t2=2 gate_t3=3 gate_t4=4 gate_t5=5 gate_t6=6 gate_t7=7 gate_t8=8 gate_t9=9 gate_t10=10 gate_t11=11
.param gate_v0=0 gate_v1=0 gate_v2=0 gate_v3=0 gate_v4=0 gate_v5=0 gate_v6=0 gate_v7=0 gate_v8=0 gate_v9=0 gate_v10=0 gate_v11=0
.param d_t1=1 d_t2=2 d_t3=3 d_t4=4 d_t5=5 d_t6=6 d_t7=7 d_t8=8 d_t9=9 d_t10=10 d_t11=11
.param d_v0=0 d_v1=0 d_v2=0 d_v3=0 d_v4=0 d_v5=0 d_v6=0 d_v7=0 d_v8=0 d_v9=0 d_v10=0 d_v11=0

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 PWL(0 {gate_v0*vdd} {gate_t1} {gate_v1*vdd} {gate_t2} {gate_v2*vdd} {gate_t3} {gate_v3*vdd}
+ {gate_t4} {gate_v4*vdd} {gate_t5} {gate_v5*vdd} {gate_t6} {gate_v6*vdd} {gate_t7} {gate_v7*vdd}
+ {gate_t8} {gate_v8*vdd} {gate_t9} {gate_v9*vdd} {gate_t10} {gate_v10*vdd} {gate_t11} {gate_v11*vdd})
Vd d 0 PWL(0 {d_v0*vdd} {d_t1} {d_v1*vdd} {d_t2} {d_v2*vdd} {d_t3} {d_v3*vdd}
+ {d_t4} {d_v4*vdd} {d_t5} {d_v5*vdd} {d_t6} {d_v6*vdd} {d_t7} {d_v7*vdd}
+ {d_t8} {d_v8*vdd} {d_t9} {d_v9*vdd} {d_t10} {d_v10*vdd} {d_t11} {d_v11*vdd})

Xdut d gate vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
Cload q 0 {cload}

.save v(gate) v(d) v(q) i(vgate) i(vd)
