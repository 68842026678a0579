* Coedra step bench: settling run, {tag}, M = 7, pump side on transistors
{header}
{cells}
.include {stdcells}
.include {root}/spice/pfd.spice

* supplies and enable on from the operating point, where bias_gen starts at its working point
* (the bench compares icp_ref's current at t = 0 with its value at release)
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vpreset preset 0 0
Vvs1 vsel1 0 0
Vvs0 vsel0 0 0
{trim_sources}

* bench: run as the sequencer drives it, low until release, rising after a falling ref edge
Vrun run 0 PWL(0 0 {t_rel} 0 {t_rel_end} {vdd})

* reference: 125 MHz through 50 ohm with 100 ps edges; every edge {step_ps} ps later from the
* time held by Vtstep, which the control block sets once the loop has settled (both sources are
* low there, so the switch is no edge)
Vrefa refa 0 PULSE(0 {vdd} {td} 100p 100p {pw} {tref})
Vrefb refb 0 PULSE(0 {vdd} {td_step} 100p 100p {pw} {tref})
Vtstep tstep 0 {t_never}
Bref src 0 V = time < v(tstep) ? v(refa) : v(refb)
Rsrc src ref_in 50

* loop gating as in pll_core: run_loop = run and not preset
xrunb runb run vdd 0 sg13g2_inv_1
xrun_loop run_loop preset runb vdd 0 sg13g2_nor2_1

* detector, phases, pump, converter, filter
xrx ref_in ref vdd 0 ref_rx
xpfd ref div run_loop up upb dn dnb vdd 0 pfd
xph ref div up dn pt p1 p2 vdd 0 dlf_phase
xcp up upb dn dnb vs_cp icp_cp trim4 trim3 trim2 trim1 trim0 ifvc vdd 0 cp
xfvc div ref ifvc en run_loop vs_fvc vdd 0 fvc
* bench: ammeters into vs
Vqcp vs_cp vs 0
Vqfvc vs_fvc vs 0
xdlf vs vctrl pt p1 p2 preset vpre vdd 0 dlf
* bench: the filter phases' flip-flop and its reset chain in their rest state as the operating
* point's first guess; their loop has no DC solution of its own, and gmin and source stepping fail
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0

* bias, its HBT outputs into the input diodes of the ring, the two dividers and the buffer
xbias en vsel1 vsel0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* bench: ammeter in the pump's reference
Vicp icp_ref icp_cp 0
xqring i_ring i_ring ering 0 npn13G2 Nx=2
xrring ering 0 0 rppd w=1e-6 l=7.42e-6 m=1 b=0
xqdiv1 i_div i_div ediv1 0 0 npn13G2_5t Nx=1
xrdiv1 ediv1 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqdiv2 i_div i_div ediv2 0 0 npn13G2_5t Nx=1
xrdiv2 ediv2 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqbuf i_buf i_buf ebuf 0 0 npn13G2_5t Nx=1
xrbuf ebuf 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0

* vctrl's load: vco_ctl on transistors, its tune output into a diode like the ring's tune input
xctl vctrl tune i_ctl enhb vdd vcc 0 vco_ctl
xqtune tune tune etune 0 npn13G2 Nx=1
xrtune etune 0 0 rppd w=1e-6 l=7.42e-6 m=1 b=0

* oscillator and dividers: the block fitted by this bench's fit run, emitting divm's inner edge
* (divi) with the rise fitted there
ndiv vctrl divi divx divy vdd 0 divosc_m
* divm's output stage
* The divided edge's shape at the detector moves the lock offset, so div comes from the same
* cell into the same loads as in the loop.
Xdivbuf div divi vdd 0 sg13g2_buf_16
* first tspc_div23's mod input, estimated
Cdivi divi 0 8f
.model divosc_m divosc f0={f0} kv={kv} kv2={kv2} v0={v0} k={k} duty={duty} tr={tr_in}
.ic v(divx)={x0} v(divy)={y0}

* bench: the filter's four nodes held at {vhold} V until release
Vhold hold 0 {vhold}
Vrel rel 0 PWL(0 1 {t_rel} 1 {t_rel_end} 0)
.model swhold sw(vt=0.5 vh=0.1 ron=10 roff=1e13)
Shvs hold vs rel 0 swhold
Shvc hold vctrl rel 0 swhold
Shcc hold xdlf.cc rel 0 swhold
Shcf hold xdlf.cf rel 0 swhold

* bench: the FVC servo's nodes held where the blocks run found it settled, until {t_srvfree}
.ic v(xfvc.vr)={vr_start} v(xfvc.vo)={vo_start} v(xfvc.vsrv)={vsrv_start}
Vsrvpre srvpre 0 PWL(0 1 {t_srvfree} 1 {t_srvfree_end} 0)
Vpvo pvo 0 {vo_start}
Spvo pvo xfvc.vo srvpre 0 swhold
Vpvr pvr 0 {vr_start}
Spvr pvr xfvc.vr srvpre 0 swhold
Vpvsrv pvsrv 0 {vsrv_start}
Spvsrv pvsrv xfvc.vsrv srvpre 0 swhold

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e8
.save v(src) v(ref) v(div) v(vctrl) v(vs) v(up) v(dn) v(pt) v(p1) v(p2) v(xfvc.pd) v(xfvc.vo)
+ v(xfvc.vr) v(xfvc.vsrv) i(Vicp) v(xfvc.pr) i(Vqcp) i(Vqfvc)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{checks}
wrdata step.dat v(src) v(ref) v(div) v(vctrl) v(vs) v(up) v(dn) v(pt) v(p1) v(p2) v(xfvc.pd) v(xfvc.vo)
+ v(xfvc.vr) v(xfvc.vsrv) i(Vicp) v(xfvc.pr) i(Vqcp) i(Vqfvc)
.endc
.end
