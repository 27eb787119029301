* sky130_fd_sc_hd__dfrtp_2 characterisation bench
* RESET_B is driven by the rb source.
* Pins are driven by ideal straight ramps. Each source takes its breakpoints from
* .param values so that one loaded circuit serves every measurement of the cell.
.param vdd=1.8 cload=1f
.param clk_t1=1 clk_t2=2 clk_t3=3 clk_t4=4 clk_t5=5 clk_t6=6 clk_t7=7 clk_t8=8 clk_t9=9 clk_t10=10 clk_t11=11
.param clk_v0=0 clk_v1=0 clk_v2=0 clk_v3=0 clk_v4=0 clk_v5=0 clk_v6=0 clk_v7=0 clk_v8=0 clk_v9=0 clk_v10=0 clk_v11=0
.param d_t1=1 d_t2=2 d_t3=3 d_t4=4 d_t5=5 d_t6=6 d_t7=7 d_t8=8 d_t9=9 d_t10=10 d_t11=11
.param d_v0=0 d_v1=0 d_v2=0 d_v3=0 d_v4=0 d_v5=0 d_v6=0 d_v7=0 d_v8=0 d_v9=0 d_v10=0 d_v11=0
.param rb_t1=1 rb_t2=2 rb_t3=3 rb_t4=4 rb_t5=5 rb_t6=6 rb_t7=7 rb_t8=8 rb_t9=9 rb_t10=10 rb_t11=11
.param rb_v0=0 rb_v1=0 rb_v2=0 rb_v3=0 rb_v4=0 rb_v5=0 rb_v6=0 rb_v7=0 rb_v8=0 rb_v9=0 rb_v10=0 rb_v11=0

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vclk clk 0 PWL(0 {clk_v0*vdd} {clk_t1} {clk_v1*vdd} {clk_t2} {clk_v2*vdd} {clk_t3} {clk_v3*vdd}
+ {clk_t4} {clk_v4*vdd} {clk_t5} {clk_v5*vdd} {clk_t6} {clk_v6*vdd} {clk_t7} {clk_v7*vdd}
+ {clk_t8} {clk_v8*vdd} {clk_t9} {clk_v9*vdd} {clk_t10} {clk_v10*vdd} {clk_t11} {clk_v11*vdd})
Vd d 0 PWL(0 {d_v0*vdd} {d_t1} {d_v1*vdd} {d_t2} {d_v2*vdd} {d_t3} {d_v3*vdd}
+ {d_t4} {d_v4*vdd} {d_t5} {d_v5*vdd} {d_t6} {d_v6*vdd} {d_t7} {d_v7*vdd}
+ {d_t8} {d_v8*vdd} {d_t9} {d_v9*vdd} {d_t10} {d_v10*vdd} {d_t11} {d_v11*vdd})
Vrb rb 0 PWL(0 {rb_v0*vdd} {rb_t1} {rb_v1*vdd} {rb_t2} {rb_v2*vdd} {rb_t3} {rb_v3*vdd}
+ {rb_t4} {rb_v4*vdd} {rb_t5} {rb_v5*vdd} {rb_t6} {rb_v6*vdd} {rb_t7} {rb_v7*vdd}
+ {rb_t8} {rb_v8*vdd} {rb_t9} {rb_v9*vdd} {rb_t10} {rb_v10*vdd} {rb_t11} {rb_v11*vdd})

Xdut clk d rb vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_2
Cload q 0 {cload}

.save v(clk) v(d) v(rb) v(q) i(vclk) i(vd) i(vrb)
