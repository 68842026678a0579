* fvc bench: mean current into vs with run high, {case}, {tag}
{header}
{cells}
* supplies
Vdd vdd 0 {vdd}
* ref at 125 MHz and div at fdiv, bench logic with 50 ps edges
Vref ref 0 PULSE(0 {vdd} 1n 50p 50p 3.95n 8n)
Vdiv div 0 PULSE(0 {vdd} 1n 50p 50p {div_high} {div_period})
* en and run high
Ven en 0 {vdd}
Vrun run 0 {vdd}
* ifvc at trim code 16, ideal as the pump's mirror output
Iifvc vdd ifvc {i_from}
* vs held at vdd/2, the current into it is the fvc's
Vs vs 0 {vhalf}
X1 div ref ifvc en run vs vdd 0 fvc
* open case: the sinks' gate vsrv held by a source on the flattened node name
{hold}
* start state: vo and vr as settled at the corner
.ic v(x1.vo)={vo_start} v(x1.vr)={vr_start}
.options method=trap reltol=1e-4 abstol=1e-13 gmin=1e-15
* mean over 12 div periods ending 1 ns before the stop
.meas tran i_vs avg i(vs) from={t1} to={t2}
.meas tran tpi trig v(x1.pd) val={vhalf} rise=10 targ v(x1.pd) val={vhalf} fall=10
.control
set wr_singlescale
set wr_vecnames
tran 5p {tstop} 0 50p
wrdata {case}.dat v(x1.vo) v(x1.vsrv) v(x1.vr)
.endc
.end
