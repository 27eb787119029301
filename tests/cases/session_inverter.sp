* inverter with a fanout of four, for the session tests
.param vdd=0.8 tr=50p trap_time=1

vs vpwr 0 {vdd}
vin in 0 pwl(0 0 100p 0 {100p+tr} {vdd} 800p {vdd} {800p+tr} 0)

x1 in a vpwr 0 session_inverter
x2 a b vpwr 0 session_inverter
x3 a c vpwr 0 session_inverter
x4 a d vpwr 0 session_inverter
x5 a e vpwr 0 session_inverter

* Once time passes trap_time this source has no consistent value, so the transient
* stops with a timestep too small. The default of 1 s never triggers.
btrap trap 0 v = time < trap_time ? 0 : (v(trap) > 0.5 ? 0 : 1)
rtrap trap 0 1k

.save v(in) v(a) i(vs)
