* Coedra step bench: pump current, FVC source and servo, receiver delay, {tag}, trim {code}
{header}
{cells}
.include {stdcells}
.include {root}/spice/pfd.spice

* supplies and enable on from the operating point, as in the settling run
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vlo lo 0 0
Vvs1 vsel1 0 0
Vvs0 vsel0 0 0
{trim_sources}

* reference through 50 ohm with 100 ps edges into the receiver; its real loads are the
* detector, the filter phases and the FVC (run low)
Vref src 0 PULSE(0 {vdd} {td} 100p 100p {pw} {tref})
Rsrc src ref_in 50
xrx ref_in ref vdd 0 ref_rx
xph ref div up dn pt p1 p2 vdd 0 dlf_phase
* bench: the filter phases' flip-flop and its reset chain in their rest state as the operating
* point's first guess; their loop has no DC solution of its own, and gmin and source stepping fail
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0
xfvc lo ref ifvcin en lo vsf vdd 0 fvc
Vsf vsf 0 {vhold}
* the servo started near its balance, as the fvc bench starts it
.ic v(xfvc.vr)={vhold} v(xfvc.vo)={vo_start}

* bench: the divided clock as divm's edges, first {lead_ps} ps and then {lag_ps} ps from the
* reference's; the detector enabled from {t_pfd} to {t_pfd_off}, while the servo settles, which
* then runs on alone
Vdiva diva 0 PULSE(0 {vdd} {td_a} 50p 50p {pwd} {tref})
Vdivb divb 0 PULSE(0 {vdd} {td_b} 50p 50p {pwd} {tref})
Bdiv div 0 V = time < {t_swap} ? v(diva) : v(divb)
Vpen pen 0 PWL(0 0 {t_pfd} 0 {t_pfd_end} {vdd} {t_pfd_off} {vdd} {t_pfd_off_end} 0)
xpfd ref div pen up upb dn dnb vdd 0 pfd

* bias
xbias en vsel1 vsel0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* bench: ammeter in the pump's reference
Vicp icp_ref icp_cp 0

* pump, vs held
xcp up upb dn dnb vs icp_cp trim4 trim3 trim2 trim1 trim0 ifvc vdd 0 cp
Vvs vs 0 {vhold}
* pump's FVC source current into the FVC's input diode
Vifvc ifvc ifvcin 0

.options method=trap reltol=1e-3 abstol=1e-13 vntol=1e-6 rshunt=1e8
.save v(src) v(ref) i(Vvs) i(Vifvc) v(xfvc.vo) v(xfvc.vr) v(xfvc.vsrv) v(div) v(up) v(dn)
+ i(Vicp)
.control
set wr_singlescale
set wr_vecnames
tran 2p {t_stop} 0 {maxstep}
wrdata blocks.dat v(src) v(ref) i(Vvs) i(Vifvc) v(xfvc.vo) v(xfvc.vr) v(xfvc.vsrv) v(div) v(up) v(dn)
+ i(Vicp)
.endc
.end
