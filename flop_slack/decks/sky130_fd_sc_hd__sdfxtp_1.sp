* sky130_fd_sc_hd__sdfxtp_1 characterisation bench
* SCD and SCE are driven by the scd and sce sources.
* Pins are driven by ideal straight ramps. Each source takes its breakpoints from
* .param values so that one loaded circuit serves every measurement of the cell.
.param vdd=1.8 cload=1f
.param clk_t1=1 clk_t2=2 clk_t3=3 clk_t4=4 clk_t5=5 clk_t6=6 clk_t7=7 clk_t8=8 clk_t9=9 clk_t10=10 clk_t11=11
.param clk_v0=0 clk_v1=0 clk_v2=0 clk_v3=0 clk_v4=0 clk_v5=0 clk_v6=0 clk_v7=0 clk_v8=0 clk_v9=0 clk_v10=0 clk_v11=0
.param d_t1=1 d_t2=2 d_t3=3 d_t4=4 d_t5=5 d_t6=6 d_t7=7 d_t8=8 d_t9=9 d_t10=10 d_t11=11
.param d_v0=0 d_v1=0 d_v2=0 d_v3=0 d_v4=0 d_v5=0 d_v6=0 d_v7=0 d_v8=0 d_v9=0 d_v10=0 d_v11=0
.param scd_t1=1 scd_t2=2 scd_t3=3 scd_t4=4 scd_t5=5 scd_t6=6 scd_t7=7 scd_t8=8 scd_t9=9 scd_t10=10 scd_t11=11
.param scd_v0=0 scd_v1=0 scd_v2=0 scd_v3=0 scd_v4=0 scd_v5=0 scd_v6=0 scd_v7=0 scd_v8=0 scd_v9=0 scd_v10=0 scd_v11=0
.param sce_t1=1 sce_t2=2 sce_t3=3 sce_t4=4 sce_t5=5 sce_t6=6 sce_t7=7 sce_t8=8 sce_t9=9 sce_t10=10 sce_t11=11
.param sce_v0=0 sce_v1=0 sce_v2=0 sce_v3=0 sce_v4=0 sce_v5=0 sce_v6=0 sce_v7=0 sce_v8=0 sce_v9=0 sce_v10=0 sce_v11=0

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vclk clk 0 PWL(0 {clk_v0*vdd} {clk_t1} {clk_v1*vdd} {clk_t2} {clk_v2*vdd} {clk_t3} {clk_v3*vdd}
+ {clk_t4} {clk_v4*vdd} {clk_t5} {clk_v5*vdd} {clk_t6} {clk_v6*vdd} {clk_t7} {clk_v7*vdd}
+ {clk_t8} {clk_v8*vdd} {clk_t9} {clk_v9*vdd} {clk_t10} {clk_v10*vdd} {clk_t11} {clk_v11*vdd})
Vd d 0 PWL(0 {d_v0*vdd} {d_t1} {d_v1*vdd} {d_t2} {d_v2*vdd} {d_t3} {d_v3*vdd}
+ {d_t4} {d_v4*vdd} {d_t5} {d_v5*vdd} {d_t6} {d_v6*vdd} {d_t7} {d_v7*vdd}
+ {d_t8} {d_v8*vdd} {d_t9} {d_v9*vdd} {d_t10} {d_v10*vdd} {d_t11} {d_v11*vdd})
Vscd scd 0 PWL(0 {scd_v0*vdd} {scd_t1} {scd_v1*vdd} {scd_t2} {scd_v2*vdd} {scd_t3} {scd_v3*vdd}
+ {scd_t4} {scd_v4*vdd} {scd_t5} {scd_v5*vdd} {scd_t6} {scd_v6*vdd} {scd_t7} {scd_v7*vdd}
+ {scd_t8} {scd_v8*vdd} {scd_t9} {scd_v9*vdd} {scd_t10} {scd_v10*vdd} {scd_t11} {scd_v11*vdd})
Vsce sce 0 PWL(0 {sce_v0*vdd} {sce_t1} {sce_v1*vdd} {sce_t2} {sce_v2*vdd} {sce_t3} {sce_v3*vdd}
+ {sce_t4} {sce_v4*vdd} {sce_t5} {sce_v5*vdd} {sce_t6} {sce_v6*vdd} {sce_t7} {sce_v7*vdd}
+ {sce_t8} {sce_v8*vdd} {sce_t9} {sce_v9*vdd} {sce_t10} {sce_v10*vdd} {sce_t11} {sce_v11*vdd})

Xdut clk d scd sce vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__sdfxtp_1
Cload q 0 {cload}

.save v(clk) v(d) v(scd) v(sce) v(q) i(vclk) i(vd) i(vscd) i(vsce)
