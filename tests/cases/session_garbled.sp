* inverter testbench cut short in transfer
.param vdd=0.8 tr=50p

vs vpwr 0 {vdd}
vin in 0 pwl(0 0 100p 0 {100p+tr} {vdd
x1 in a vpwr 0 session_inverter
x2 a b vpwr 0 session_inv
