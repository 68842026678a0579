* Coedra pfd bench, {tag}
{header}
{cells}
.include {stdcells}
.include {root}/spice/pfd.spice
.include {root}/spice/divm.spice

* supplies
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vbe ben 0 {vdd}
Vlo lo 0 0

* reference, 50 ohm with 100 ps edges (10-90 %), into the receiver
Vref src 0 PULSE(0 {vdd} {td_ref} 125p 125p {pw_ref} {tref})
Rsrc src ref_in 50
xrx ref_in ref vdd 0 ref_rx
* ref's other loads: the fvc's replica input (about 6 fF), the logic's clock input and the wire, estimate
Cref ref 0 20f

* bench: the second cml_div2's outputs, 880 ohm (its load rppd) behind a 300 mV swing a side
* at 875 MHz, into cml2cmos and divm at M = 7
Vckp ckp_s 0 SIN({vcm} 0.15 875meg 0 0 0)
Vckn ckn_s 0 SIN({vcm} 0.15 875meg 0 0 180)
Rckp ckp_s ckp 880
Rckn ckn_s ckn 880
xc2c ckp ckn clk vcc vdd 0 cml2cmos
xdiv clk vdd vdd div vdd 0 divm
* div's other loads: the fvc's one-shot input (about 6 fF), the logic's clock input and the wire, estimate
Cdiv div 0 20f

* bench: run, the detector's enable, low through the hold check, then high, then low again
* while up is high
Ven en 0 PWL(0 0 {t_en_on} 0 {t_en_on_end} {vdd} {t_en_off} {vdd} {t_en_off_end} 0)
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
* the first run's operating point as the first guess, in the runs after it
{start}

* alignment: edges at the detector's pins
.meas tran rref when v(ref)={vh} rise=1 td={t_win}
.meas tran rdiv0 when v(div)={vh} rise=1 td={t_win_early}
.meas tran rdiv1 when v(div)={vh} rise=1 td={t_win}
* the measured cycle
.meas tran upr when v(up)={vh} rise=1 td={t_win}
.meas tran upf when v(up)={vh} fall=1 td={t_win}
.meas tran dnr when v(dn)={vh} rise=1 td={t_win}
.meas tran dnf when v(dn)={vh} fall=1 td={t_win}
.meas tran upbf when v(upb)={vh} fall=1 td={t_win}
.meas tran upbr when v(upb)={vh} rise=1 td={t_win}
.meas tran dnbf when v(dnb)={vh} fall=1 td={t_win}
.meas tran dnbr when v(dnb)={vh} rise=1 td={t_win}
* receiver delay, pin to ref
.meas tran rxin_r when v(ref_in)={vh} rise=1 td={t_win}
.meas tran rxout_r when v(ref)={vh} rise=1 td={t_win}
.meas tran rxin_f when v(ref_in)={vh} fall=1 td={t_win}
.meas tran rxout_f when v(ref)={vh} fall=1 td={t_win}
{en_checks}

.options method=trap reltol=1e-3 abstol=1e-13 vntol=1e-6 rshunt=1e8
.control
set wr_singlescale
tran 10p {t_stop} 0 {maxstep}
wrdata end.dat v(up) v(dn) v(ref) v(div)
.endc
.end
