* fvc mismatch bench: main and replica over whole reference periods, {case}, {tag}
{header}
{cells}
* supplies, enable on from the operating point
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vrun run 0 {vdd}
Vlo lo 0 0
* trim code of the pump
Vt4 trim4 0 {trim4}
Vt3 trim3 0 {trim3}
Vt2 trim2 0 {trim2}
Vt1 trim1 0 {trim1}
Vt0 trim0 0 {trim0}
* bias, its HBT outputs into diodes like the ring, divider and buffer inputs
xbias en lo lo icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* bias_gen's core at its working point as the operating point's first guess; some mismatch
* samples find no operating point from the default start
{nodeset}
xqring i_ring i_ring ering 0 npn13G2 Nx=2
xrring ering 0 0 rppd w=1e-6 l=7.42e-6 m=1 b=0
xqdiv1 i_div i_div ediv1 0 0 npn13G2_5t Nx=1
xrdiv1 ediv1 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqdiv2 i_div i_div ediv2 0 0 npn13G2_5t Nx=1
xrdiv2 ediv2 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqbuf i_buf i_buf ebuf 0 0 npn13G2_5t Nx=1
xrbuf ebuf 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
* pump idle, its output at vs on a node of its own, ifvc from its mirror
xcp lo vdd lo vdd vcp icp_ref trim4 trim3 trim2 trim1 trim0 ifvc_cp vdd 0 cp
Vcp vcp 0 {vs}
* bench ammeter in ifvc
Vifvc ifvc_cp ifvc 0
* ref and div each through ref_rx from 50 ohm with 100 ps edges, aligned as in lock
Vref src 0 PULSE(0 {vdd} 1n 100p 100p 3.9n 8n)
Rsrc src ref_in 50
xrx ref_in ref vdd 0 ref_rx
Vdsrc dsrc 0 PULSE(0 {vdd} 1n 100p 100p 3.9n 8n)
Rdsrc dsrc div_in 50
xrxd div_in div vdd 0 ref_rx
* bench: vs held, the current into it is the main path's
Vs vs 0 {vs}
xfvc div ref ifvc en run vs vdd 0 fvc
* bench: the sinks' gate held at the servo's settled value, the replica's node held at vs
Vhold xfvc.vsrv 0 {vsrv}
Vr xfvc.vr 0 {vs}
.options method=trap reltol=1e-4 abstol=1e-13 gmin=1e-15
* main, replica and ifvc over whole reference periods
.meas tran i_main avg i(vs) from={t1} to={t2}
.meas tran i_rep avg i(vr) from={t1} to={t2}
.meas tran i_fvc avg i(vifvc) from={t1} to={t2}
.control
set wr_singlescale
set wr_vecnames
tran 5p {tstop} 0 50p
wrdata {case}.dat v(xfvc.pd) v(xfvc.pr)
.endc
.end
