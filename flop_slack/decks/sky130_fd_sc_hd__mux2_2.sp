* sky130_fd_sc_hd__mux2_2 characterisation bench
* Pins are driven by ideal straight ramps. Each source takes its breakpoints from
* .param values so that one loaded circuit serves every measurement of the cell.
.param vdd=1.8 cload=1f
.param a0_t1=1 a0_t2=2 a0_t3=3 a0_t4=4 a0_t5=5 a0_t6=6 a0_t7=7 a0_t8=8 a0_t9=9 a0_t10=10 a0_t11=11
.param a0_v0=0 a0_v1=0 a0_v2=0 a0_v3=0 a0_v4=0 a0_v5=0 a0_v6=0 a0_v7=0 a0_v8=0 a0_v9=0 a0_v10=0 a0_v11=0
.param a1_t1=1 a1_t2=2 a1_t3=3 a1_t4=4 a1_t5=5 a1_t6=6 a1_t7=7 a1_t8=8 a1_t9=9 a1_t10=10 a1_t11=11
.param a1_v0=0 a1_v1=0 a1_v2=0 a1_v3=0 a1_v4=0 a1_v5=0 a1_v6=0 a1_v7=0 a1_v8=0 a1_v9=0 a1_v10=0 a1_v11=0
.param s_t1=1 s_t2=2 s_t3=3 s_t4=4 s_t5=5 s_t6=6 s_t7=7 s_t8=8 s_t9=9 s_t10=10 s_t11=11
.param s_v0=0 s_v1=0 s_v2=0 s_v3=0 s_v4=0 s_v5=0 s_v6=0 s_v7=0 s_v8=0 s_v9=0 s_v10=0 s_v11=0

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Va0 a0 0 PWL(0 {a0_v0*vdd} {a0_t1} {a0_v1*vdd} {a0_t2} {a0_v2*vdd} {a0_t3} {a0_v3*vdd}
+ {a0_t4} {a0_v4*vdd} {a0_t5} {a0_v5*vdd} {a0_t6} {a0_v6*vdd} {a0_t7} {a0_v7*vdd}
+ {a0_t8} {a0_v8*vdd} {a0_t9} {a0_v9*vdd} {a0_t10} {a0_v10*vdd} {a0_t11} {a0_v11*vdd})
Va1 a1 0 PWL(0 {a1_v0*vdd} {a1_t1} {a1_v1*vdd} {a1_t2} {a1_v2*vdd} {a1_t3} {a1_v3*vdd}
+ {a1_t4} {a1_v4*vdd} {a1_t5} {a1_v5*vdd} {a1_t6} {a1_v6*vdd} {a1_t7} {a1_v7*vdd}
+ {a1_t8} {a1_v8*vdd} {a1_t9} {a1_v9*vdd} {a1_t10} {a1_v10*vdd} {a1_t11} {a1_v11*vdd})
Vs s 0 PWL(0 {s_v0*vdd} {s_t1} {s_v1*vdd} {s_t2} {s_v2*vdd} {s_t3} {s_v3*vdd}
+ {s_t4} {s_v4*vdd} {s_t5} {s_v5*vdd} {s_t6} {s_v6*vdd} {s_t7} {s_v7*vdd}
+ {s_t8} {s_v8*vdd} {s_t9} {s_v9*vdd} {s_t10} {s_v10*vdd} {s_t11} {s_v11*vdd})

Xdut a0 a1 s vgnd vgnd vpwr vpwr x sky130_fd_sc_hd__mux2_2
Cload x 0 {cload}

.save v(a0) v(a1) v(s) v(x) i(va0) i(va1) i(vs)
