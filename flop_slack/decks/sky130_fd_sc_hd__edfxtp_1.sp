* sky130_fd_sc_hd__edfxtp_1 characterisation bench
* DE is driven by the de source.
* Pins are driven by ideal straight ramps. Each source takes its breakpoints from
* .param values so that one loaded circuit serves every measurement of the cell.
.param vdd=1.8 cload=1f
.param clk_t1=1 clk_t2=2 clk_t3=3 clk_t4=4 clk_t5=5 clk_t6=6 clk_t7=7 clk_t8=8 clk_t9=9 clk_t10=10 clk_t11=11
.param clk_v0=0 clk_v1=0 clk_v2=0 clk_v3=0 clk_v4=0 clk_v5=0 clk_v6=0 clk_v7=0 clk_v8=0 clk_v9=0 clk_v10=0 clk_v11=0
.param d_t1=1 d_t2=2 d_t3=3 d_t4=4 d_t5=5 d_t6=6 d_t7=7 d_t8=8 d_t9=9 d_t10=10 d_t11=11
.param d_v0=0 d_v1=0 d_v2=0 d_v3=0 d_v4=0 d_v5=0 d_v6=0 d_v7=0 d_v8=0 d_v9=0 d_v10=0 d_v11=0
.param de_t1=1 de_t2=2 de_t3=3 de_t4=4 de_t5=5 de_t6=6 de_t7=7 de_t8=8 de_t9=9 de_t10=10 de_t11=11
.param de_v0=0 de_v1=0 de_v2=0 de_v3=0 de_v4=0 de_v5=0 de_v6=0 de_v7=0 de_v8=0 de_v9=0 de_v10=0 de_v11=0

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vclk clk 0 PWL(0 {clk_v0*vdd} {clk_t1} {clk_v1*vdd} {clk_t2} {clk_v2*vdd} {clk_t3} {clk_v3*vdd}
+ {clk_t4} {clk_v4*vdd} {clk_t5} {clk_v5*vdd} {clk_t6} {clk_v6*vdd} {clk_t7} {clk_v7*vdd}
+ {clk_t8} {clk_v8*vdd} {clk_t9} {clk_v9*vdd} {clk_t10} {clk_v10*vdd} {clk_t11} {clk_v11*vdd})
Vd d 0 PWL(0 {d_v0*vdd} {d_t1} {d_v1*vdd} {d_t2} {d_v2*vdd} {d_t3} {d_v3*vdd}
+ {d_t4} {d_v4*vdd} {d_t5} {d_v5*vdd} {d_t6} {d_v6*vdd} {d_t7} {d_v7*vdd}
+ {d_t8} {d_v8*vdd} {d_t9} {d_v9*vdd} {d_t10} {d_v10*vdd} {d_t11} {d_v11*vdd})
Vde de 0 PWL(0 {de_v0*vdd} {de_t1} {de_v1*vdd} {de_t2} {de_v2*vdd} {de_t3} {de_v3*vdd}
+ {de_t4} {de_v4*vdd} {de_t5} {de_v5*vdd} {de_t6} {de_v6*vdd} {de_t7} {de_v7*vdd}
+ {de_t8} {de_v8*vdd} {de_t9} {de_v9*vdd} {de_t10} {de_v10*vdd} {de_t11} {de_v11*vdd})

Xdut clk d de vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__edfxtp_1
Cload q 0 {cload}

.save v(clk) v(d) v(de) v(q) i(vclk) i(vd) i(vde)
