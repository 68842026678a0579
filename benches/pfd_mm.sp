* Coedra pfd mismatch sample, {tag}
{header}
{cells}
.include {stdcells}
.include {root}/spice/pfd.spice

* supplies
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vbe ben 0 {vdd}
Vlo lo 0 0

* both inputs from one 50 ohm source each, 100 ps edges (10-90 %), through their receivers
Vref srcr 0 PULSE(0 {vdd} {td} 125p 125p {pw} {tref})
Rsr srcr ref_in 50
xrr ref_in ref vdd 0 ref_rx
* div from a receiver too: its edge as fast as divm's buffer gives
Vdiv srcd 0 PULSE(0 {vdd} {td} 125p 125p {pw} {tref})
Rsd srcd div_in 50
xrd div_in div vdd 0 ref_rx
* the fvc's input, the logic's clock and the wire on each, estimate
Cref ref 0 20f
Cdiv div 0 20f

* bench: run released at 0.2 ns, 1 ns before the first edges
* The flip-flops have no state at the operating point with run high, which then diverges.
Ven en 0 PWL(0 0 0.2n 0 0.25n {vdd})
xpfd ref div en up upb dn dnb vdd 0 pfd

* loads: the pump and the filter phases
xbias ben lo lo icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* trim code 16
xcp up upb dn dnb vs icp_ref vdd lo lo lo lo ifvc vdd 0 cp
* bench: vs held at vdd/2 through 1 kohm on the sampling capacitor's 3 pF, the node in lock
* A source straight on vs stopped a run at ss_hot with "timestep too small" on its branch.
Vvs vsh 0 {vh}
Rvs vsh vs 1k
Cvs vs 0 3p
* the fvc's input diode and the other blocks' bias loads
xmf ifvc ifvc 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xq1 i_ring i_ring 0 0 npn13G2 Nx=1
xq2 i_div i_div 0 0 npn13G2 Nx=1
xq3 i_buf i_buf 0 0 npn13G2 Nx=1
xph ref div up dn pt p1 p2 vdd 0 dlf_phase
* the filter phases' rest state as the operating point's first guess
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0
* the dlf's switch gates, estimate
Cpt pt 0 50f
Cp1 p1 0 50f
Cp2 p2 0 50f

* the first sample's operating point as the first guess, in the samples after it
{start}

* first edge pair after the release, at the detector's pins
.meas tran rref when v(ref)={vh} rise=1 td={t_win}
.meas tran rdiv when v(div)={vh} rise=1 td={t_win}
.meas tran upr when v(up)={vh} rise=1 td={t_win}
.meas tran upf when v(up)={vh} fall=1 td={t_win}
.meas tran dnr when v(dn)={vh} rise=1 td={t_win}
.meas tran dnf when v(dn)={vh} fall=1 td={t_win}

.options method=trap reltol=1e-3 abstol=1e-13 vntol=1e-6 rshunt=1e8
.control
set wr_singlescale
tran 10p {t_stop} 0 {maxstep}
wrdata end.dat v(up) v(dn)
.endc
.end
