* fvc bench: servo recovery, {case}, {tag}
{header}
{cells}
* supplies
Vdd vdd 0 {vdd}
* ref and div at 125 MHz, bench logic with 50 ps edges
Vref ref 0 PULSE(0 {vdd} 1n 50p 50p 3.95n 8n)
Vdiv div 0 PULSE(0 {vdd} 1n 50p 50p 3.95n 8n)
* en high, run low (main source and sink off, as through preset) until it rises on a ref edge
Ven en 0 {vdd}
Vrun run 0 PWL(0 0 {t_run} 0 {t_run_end} {vdd})
* ifvc at trim code 16, ideal as the pump's mirror output
* the trim case steps it to the code-10 value just after a ref edge
Iifvc vdd ifvc PWL(0 {i_from} {t_trim} {i_from} {t_trim_end} {i_to})
* vs held at vdd/2 as the preset buffer holds it
Vs vs 0 {vhalf}
X1 div ref ifvc en run vs vdd 0 fvc
* start state: integrator output vo, replica node at vs
.ic v(x1.vo)={vo_start} v(x1.vr)={vhalf}
.options method=trap reltol=1e-4 abstol=1e-13 gmin=1e-15
* mean current into vs over 12 reference periods with run low, and over the last 12
.meas tran i_off avg i(vs) from={t1} to={t2}
.meas tran i_end avg i(vs) from={t3} to={t4}
.control
set wr_singlescale
set wr_vecnames
tran 5p {tstop} 0 50p
wrdata {case}.dat v(x1.vo) v(x1.vsrv) v(x1.vr)
.endc
.end
