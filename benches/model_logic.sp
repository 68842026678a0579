* Coedra model bench: detector, filter phases and FVC one-shot in lock, {tag}
{header}
{cells}
.include {stdcells}
.include {root}/spice/pfd.spice

* supplies and enable on from the operating point
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vrun run 0 {vdd}
Vlo lo 0 0
Vpreset preset 0 0
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* reference through 50 ohm with 100 ps edges into the receiver
Vref src 0 PULSE(0 {vdd} {td} 100p 100p {pw} {tref})
Rsrc src ref_in 50
xrx ref_in ref vdd 0 ref_rx

* bench: the divided clock as divm's edges, on ref's at the detector's pins
Vdiv div 0 PULSE(0 {vdd} {td_div} 50p 50p {pw_div} {tref})

* detector, phases, pump, converter and filter as in the loop; vs held
xpfd ref div run up upb dn dnb vdd 0 pfd
xph ref div up dn pt p1 p2 vdd 0 dlf_phase
* bench: the phases' flip-flop and reset chain at rest as the operating point's first guess
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0
xcp up upb dn dnb vs icp_ref trim4 trim3 trim2 trim1 trim0 ifvc vdd 0 cp
xfvc div ref ifvc en run vs vdd 0 fvc
.ic v(xfvc.vr)={vs} v(xfvc.vo)={vo}
xdlf vs vctrl pt p1 p2 preset vpre vdd 0 dlf
Vvs vs 0 {vs}

* bias, its HBT outputs into diodes like their blocks' inputs
xbias en lo lo icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
xqr i_ring i_ring 0 0 npn13G2 Nx=1
xqd1 i_div i_div 0 0 npn13G2 Nx=1
xqd2 i_div i_div 0 0 npn13G2 Nx=1
xqb i_buf i_buf 0 0 npn13G2 Nx=1

.options method=trap reltol=1e-3 abstol=1e-13 vntol=1e-6 rshunt=1e8
.control
set wr_singlescale
tran 2p {t_stop} 0 {maxstep}
let t_end = time[length(time) - 1]
print t_end
wrdata logic.dat v(ref) v(div) v(up) v(dn) v(pt) v(p1) v(p2) v(xfvc.pd)
.endc
.end
