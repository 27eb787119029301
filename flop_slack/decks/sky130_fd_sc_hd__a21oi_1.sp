* sky130_fd_sc_hd__a21oi_1 characterisation bench
* Pins are driven by ideal straight ramps. Each source takes its breakpoints from
* .param values so that one loaded circuit serves every measurement of the cell.
.param vdd=1.8 cload=1f
.param a1_t1=1 a1_t2=2 a1_t3=3 a1_t4=4 a1_t5=5 a1_t6=6 a1_t7=7 a1_t8=8 a1_t9=9 a1_t10=10 a1_t11=11
.param a1_v0=0 a1_v1=0 a1_v2=0 a1_v3=0 a1_v4=0 a1_v5=0 a1_v6=0 a1_v7=0 a1_v8=0 a1_v9=0 a1_v10=0 a1_v11=0
.param a2_t1=1 a2_t2=2 a2_t3=3 a2_t4=4 a2_t5=5 a2_t6=6 a2_t7=7 a2_t8=8 a2_t9=9 a2_t10=10 a2_t11=11
.param a2_v0=0 a2_v1=0 a2_v2=0 a2_v3=0 a2_v4=0 a2_v5=0 a2_v6=0 a2_v7=0 a2_v8=0 a2_v9=0 a2_v10=0 a2_v11=0
.param b1_t1=1 b1_t2=2 b1_t3=3 b1_t4=4 b1_t5=5 b1_t6=6 b1_t7=7 b1_t8=8 b1_t9=9 b1_t10=10 b1_t11=11
.param b1_v0=0 b1_v1=0 b1_v2=0 b1_v3=0 b1_v4=0 b1_v5=0 b1_v6=0 b1_v7=0 b1_v8=0 b1_v9=0 b1_v10=0 b1_v11=0

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Va1 a1 0 PWL(0 {a1_v0*vdd} {a1_t1} {a1_v1*vdd} {a1_t2} {a1_v2*vdd} {a1_t3} {a1_v3*vdd}
+ {a1_t4} {a1_v4*vdd} {a1_t5} {a1_v5*vdd} {a1_t6} {a1_v6*vdd} {a1_t7} {a1_v7*vdd}
+ {a1_t8} {a1_v8*vdd} {a1_t9} {a1_v9*vdd} {a1_t10} {a1_v10*vdd} {a1_t11} {a1_v11*vdd})
Va2 a2 0 PWL(0 {a2_v0*vdd} {a2_t1} {a2_v1*vdd} {a2_t2} {a2_v2*vdd} {a2_t3} {a2_v3*vdd}
+ {a2_t4} {a2_v4*vdd} {a2_t5} {a2_v5*vdd} {a2_t6} {a2_v6*vdd} {a2_t7} {a2_v7*vdd}
+ {a2_t8} {a2_v8*vdd} {a2_t9} {a2_v9*vdd} {a2_t10} {a2_v10*vdd} {a2_t11} {a2_v11*vdd})
Vb1 b1 0 PWL(0 {b1_v0*vdd} {b1_t1} {b1_v1*vdd} {b1_t2} {b1_v2*vdd} {b1_t3} {b1_v3*vdd}
+ {b1_t4} {b1_v4*vdd} {b1_t5} {b1_v5*vdd} {b1_t6} {b1_v6*vdd} {b1_t7} {b1_v7*vdd}
+ {b1_t8} {b1_v8*vdd} {b1_t9} {b1_v9*vdd} {b1_t10} {b1_v10*vdd} {b1_t11} {b1_v11*vdd})

Xdut a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a21oi_1
Cload y 0 {cload}

.save v(a1) v(a2) v(b1) v(y) i(va1) i(va2) i(vb1)
