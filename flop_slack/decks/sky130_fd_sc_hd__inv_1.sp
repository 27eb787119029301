* sky130_fd_sc_hd__inv_1 characterisation bench
* Pins are driven by ideal straight ramps. Each source takes its breakpoints from
* .param values so that one loaded circuit serves every measurement of the cell.
.param vdd=1.8 cload=1f
.param a_t1=1 a_t2=2 a_t3=3 a_t4=4 a_t5=5 a_t6=6 a_t7=7 a_t8=8 a_t9=9 a_t10=10 a_t11=11
.param a_v0=0 a_v1=0 a_v2=0 a_v3=0 a_v4=0 a_v5=0 a_v6=0 a_v7=0 a_v8=0 a_v9=0 a_v10=0 a_v11=0

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Va a 0 PWL(0 {a_v0*vdd} {a_t1} {a_v1*vdd} {a_t2} {a_v2*vdd} {a_t3} {a_v3*vdd}
+ {a_t4} {a_v4*vdd} {a_t5} {a_v5*vdd} {a_t6} {a_v6*vdd} {a_t7} {a_v7*vdd}
+ {a_t8} {a_v8*vdd} {a_t9} {a_v9*vdd} {a_t10} {a_v10*vdd} {a_t11} {a_v11*vdd})

Xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
Cload y 0 {cload}

.save v(a) v(y) i(va)
