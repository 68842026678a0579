* cp bench: the pump's charge from the detector's pulses, vs at {vs_pct} % of vdd, {tag}
{header}
{cells}
.include {stdcells}
.include {root}/spice/pfd.spice
.include {root}/spice/divm.spice

* supplies, bias_gen on
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vlo lo 0 0
xbias en lo lo icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* its other outputs into diodes like their blocks' (ring, dividers, buffer, vco_ctl's tail)
xqr i_ring i_ring 0 0 npn13G2 Nx=1
xqd1 i_div i_div 0 0 npn13G2 Nx=1
xqd2 i_div i_div 0 0 npn13G2 Nx=1
xqb i_buf i_buf 0 0 npn13G2 Nx=1

* reference, 50 ohm with 100 ps edges (10-90 %), into the receiver
Vsr srcr 0 PULSE(0 {vdd} {td_ref} 125p 125p {pw} {tref})
Rsr srcr ref_in 50
xrxr ref_in ref vdd 0 ref_rx
* ref's other loads: the logic's clock input and the wire, estimate
Cref ref 0 15f

* bench: the second cml_div2's outputs, 880 ohm (its load rppd) behind a 300 mV swing a side
* at 875 MHz, into cml2cmos and divm at M = 7
Vckp ckp_s 0 SIN({vcm} 0.15 875meg 0 0 0)
Vckn ckn_s 0 SIN({vcm} 0.15 875meg 0 0 180)
Rckp ckp_s ckp 880
Rckn ckn_s ckn 880
xc2c ckp ckn clk vcc vdd 0 cml2cmos
xdiv clk vdd vdd div vdd 0 divm
* div's other loads: the logic's clock input and the wire, estimate
Cdiv div 0 15f

* bench hold: detector enabled and filter preset released together, between edges
Vrun run 0 PWL(0 0 {t_rel} 0 {t_rel_end} {vdd})
Vpst preset 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel_end} 0)
xpfd ref div run up upb dn dnb vdd 0 pfd
xph ref div up dn pt p1 p2 vdd 0 dlf_phase
* filter phases' flip-flop at rest as the first guess
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0

* trim code 16
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* pump into the filter's vs through an ammeter
xcp up upb dn dnb vsp icp_ref trim4 trim3 trim2 trim1 trim0 ifvc vdd 0 cp
Vm vsp vs 0
{offset}
* filter preset to the measured vs until release (bench level on vpre)
Vpre vpre_b 0 {vs}
xdlf vs vctrl pt p1 p2 preset vpre_b vdd 0 dlf
* fvc on vs, fed by the pump's ifvc; its main pair off (run low), servo idle
xfvc div ref ifvc en lo vs vdd 0 fvc

* bench: a shunt of 100 M on every node, as in the lock benches
* With 10 G the operating point of cml2cmos's latch and divm failed gmin and source stepping.
.options method=trap reltol=1e-4 abstol=1e-13 rshunt=1e8
{start}
* ref and div at the detector's pins
.meas tran rref when v(ref)={vhalf} rise=1 td={t_a}
.meas tran rdiv when v(div)={vhalf} rise=1 td={t_a}
{pair_meas}
.control
tran 10p {t_stop} 0 10p
let t_end = time[length(time) - 1]
print t_end
{write}
.endc
.end
