* fvc bench: {case}, {tag}
{header}
{cells}
.include {stdcells}
.include {root}/spice/divm.spice

* supplies, bias_gen on with vmid
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vlo lo 0 0
* vsel 00 (vmid), or 10 (vhi) until the vsel step back to vmid, as after Kv calibration
Vsel1 vsel1 0 PWL(0 {vsel1} {t_vsel} {vsel1} {t_vsel_end} 0)
xbias en vsel1 lo icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* bias_gen's other outputs into the input diodes of the ring, the two dividers and the buffer
xqring i_ring i_ring ering 0 npn13G2 Nx=2
xrring ering 0 0 rppd w=1e-6 l=7.42e-6 m=1 b=0
xqdiv1 i_div i_div ediv1 0 0 npn13G2_5t Nx=1
xrdiv1 ediv1 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqdiv2 i_div i_div ediv2 0 0 npn13G2_5t Nx=1
xrdiv2 ediv2 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqbuf i_buf i_buf ebuf 0 0 npn13G2_5t Nx=1
xrbuf ebuf 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
{nodeset}

* reference at 125 MHz, 50 ohm with 100 ps edges, into the receiver
Vsr srcr 0 PULSE(0 {vdd} {td_ref} 125p 125p 3.875n 8n)
Rsr srcr ref_in 50
xrxr ref_in ref vdd 0 ref_rx
* ref's other loads: the logic's clock input and the wire, estimate
Cref ref 0 15f

{div}
* div's other loads: the logic's clock input and the wire, estimate
Cdiv div 0 15f

* sequencer levels: run rises on a ref edge as preset falls
Vrun run 0 PWL(0 0 {t_run} 0 {t_run_end} {vdd})
Vpst preset 0 PWL(0 {vdd} {t_run} {vdd} {t_run_end} 0)
* pump trim code 16, stepped to code 10 in the trim case
Vt4 trim4 0 PWL(0 {vdd} {t_trim} {vdd} {t_trim_end} 0)
Vt3 trim3 0 PWL(0 0 {t_trim} 0 {t_trim_end} {vdd})
Vt2 trim2 0 0
Vt1 trim1 0 PWL(0 0 {t_trim} 0 {t_trim_end} {vdd})
Vt0 trim0 0 0

* pump idle on vs, ifvc from its mirror through an ammeter
xcp lo vdd lo vdd vs icp_ref trim4 trim3 trim2 trim1 trim0 ifvc_cp vdd 0 cp
Vifvc ifvc_cp ifvc 0
* filter phases and filter on vs, preset to bias_gen's vpre while run is low
xph ref div lo lo pt p1 p2 vdd 0 dlf_phase
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0
xdlf vs vctrl pt p1 p2 preset vpre vdd 0 dlf
* the converter into vs through an ammeter: its current is the bench's figure, the loads stay
Vm vsf vs 0
x1 div ref ifvc en run vsf vdd 0 fvc
* open case: the sinks' gate vsrv held by a source on the flattened node name
{hold}
* start state: vo, and vr at vs
.ic v(x1.vo)={vo_start} v(x1.vr)={vr_start}

.options method=trap reltol=1e-4 abstol=1e-13 gmin=1e-15
{shunt}
{solver}
* current into vs over 12 periods before an event, and over the last 12; ifvc over the last 12
.meas tran i_off avg i(vm) from={t1} to={t2}
.meas tran i_end avg i(vm) from={t3} to={t4}
.meas tran i_fvc avg i(vifvc) from={t3} to={t4}
* ref's and div's last rising edges at the converter's pins
.meas tran t_ref when v(ref)={vhalf} rise=last
.meas tran t_div when v(div)={vhalf} rise=last
.control
set wr_singlescale
set wr_vecnames
tran 5p {tstop} 0 {tmax}
wrdata {case}.dat v(x1.vo) v(x1.vsrv) v(x1.vr) v(vs) v(x1.pd) v(div)
.endc
.end
