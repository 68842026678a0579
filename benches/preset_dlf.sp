* Coedra preset bench: the dlf's step and ripple on the real filter phases, {tag}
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
* bench: run released at 1 ns, before ref's first edge, preset released at 20 ns
* The detector's flip-flops have no state at the operating point with run high, which then
* diverges (NaN in the HBTs' self-heating), so run holds them in reset there.
Ven en 0 PWL(0 0 1n 0 1.05n {vdd})
Vpr preset 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)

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

* detector, filter phases and filter, vpre from bias_gen at vmid
xpfd ref div en up upb dn dnb vdd 0 pfd
xph ref div up dn pt p1 p2 vdd 0 dlf_phase
* the filter phases' rest state as the operating point's first guess
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0
xbias ben lo lo icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* bias_gen's core at its working point as the operating point's first guess, the lock benches'
* values at this corner; every node at the first pass's operating point in the second
{nodeset}
xf vs vctrl pt p1 p2 preset vpre vdd 0 dlf
* the pump's switch inputs on up and dn, its output replaced by the packet below
xcp up upb dn dnb vsp icp_ref vdd lo lo lo lo ifvc vdd 0 cp
Vvsp vsp 0 {vh}
* bench: a 75 uA x 100 ps packet onto vs in one cycle, before pt
Ipk 0 vs PWL(0 0 {t_pk} 0 {t_pk1} 75u {t_pk2} 75u {t_pk3} 0)
* the fvc's input diode and the other blocks' bias loads
xmf ifvc ifvc 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xq1 i_ring i_ring 0 0 npn13G2 Nx=1
xq2 i_div i_div 0 0 npn13G2 Nx=1
xq3 i_buf i_buf 0 0 npn13G2 Nx=1

.options method=trap reltol={reltol} abstol=1e-13 vntol=1e-6 rshunt=1e8
.control
set wr_singlescale
set wr_vecnames
tran 10p {t_stop} 0 {maxstep}
wrdata dlf.dat v(ref) v(div) v(pt) v(vctrl) v(vpre)
.endc
.end
