* Coedra preset bench: the dlf from 0 V to vpre, {tag}
{header}
{cells}
.include {stdcells}
.include {root}/spice/pfd.spice
.include {root}/spice/divm.spice

* supplies
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vlo lo 0 0
* bench: chip enable at 10 ns, preset on throughout, vsel 00 to 1.5 us, 01 to 3 us, 10 after
Ven en 0 PWL(0 0 10n 0 10.1n {vdd})
Vpr preset 0 {vdd}
Vs1 vsel1 0 PWL(0 0 3.01u 0 3.02u {vdd})
Vs0 vsel0 0 PWL(0 0 1.5u 0 1.51u {vdd} 3.01u {vdd} 3.02u 0)

* the filter phases' real drivers at rest: the reference source held low through its 50 ohm,
* divm's clock stopped (the CML pair held apart). Running phases would switch Cf and the sampling
* caps between nodes that preset ties together, and their charge is measured in the second run;
* at rest the run takes minutes instead of hours.
Vref src 0 0
Rsrc src ref_in 50
xrx ref_in ref vdd 0 ref_rx
* ref's other loads: the fvc's replica input (about 6 fF), the logic's clock input and the wire, estimate
Cref ref 0 20f
Vckp ckp_s 0 {vckp}
Vckn ckn_s 0 {vckn}
Rckp ckp_s ckp 880
Rckn ckn_s ckn 880
xc2c ckp ckn clk vcc vdd 0 cml2cmos
xdiv clk vdd vdd div vdd 0 divm
* div's other loads: the fvc's one-shot input (about 6 fF), the logic's clock input and the wire, estimate
Cdiv div 0 20f

* detector held off by run low while preset is on (DR-6), pump idle
xpfd ref div lo up upb dn dnb vdd 0 pfd
xbias en vsel1 vsel0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* trim code 16
xcp up upb dn dnb vs icp_ref vdd lo lo lo lo ifvc vdd 0 cp
xph ref div up dn pt p1 p2 vdd 0 dlf_phase
* the filter phases' rest state as the operating point's first guess
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0
xf vs vctrl pt p1 p2 preset vpre vdd 0 dlf
* the fvc's input diode and the other blocks' bias loads
xmf ifvc ifvc 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xq1 i_ring i_ring 0 0 npn13G2 Nx=1
xq2 i_div i_div 0 0 npn13G2 Nx=1
xq3 i_buf i_buf 0 0 npn13G2 Nx=1

.options method=trap reltol=1e-4 abstol=1e-13 rshunt=1e8
.control
set wr_singlescale
tran 1n {t_stop} 0 {maxstep}
let hv = {vh}
let ev = abs(v(vctrl)-hv)
let es = abs(v(vs)-hv)
let ec = abs(v(xf.cc)-hv)
let ef = abs(v(xf.cf)-hv)
meas tran err_vctrl find ev at=1.01u
meas tran err_vs find es at=1.01u
meas tran err_cc find ec at=1.01u
meas tran err_cf find ef at=1.01u
meas tran vmid_at1u find v(vctrl) at=1.01u
meas tran ts_vctrl when ev=5m fall=last from=10n to=1.49u
meas tran ts_vs when es=5m fall=last from=10n to=1.49u
meas tran ts_cc when ec=5m fall=last from=10n to=1.49u
meas tran vhi_fin find v(xf.cc) at=4.49u
meas tran vlo_fin find v(xf.cc) at=3.0u
let sv = abs(v(vctrl)-vhi_fin)
let ss = abs(v(vs)-vhi_fin)
let sc = abs(v(xf.cc)-vhi_fin)
meas tran tt_vctrl when sv=5m fall=last from=3.02u to=4.49u
meas tran tt_vs when ss=5m fall=last from=3.02u to=4.49u
meas tran tt_cc when sc=5m fall=last from=3.02u to=4.49u
meas tran phmax max v(pt) from=10n to=4.49u
meas tran p1max max v(p1) from=10n to=4.49u
meas tran p2max max v(p2) from=10n to=4.49u
wrdata end.dat v(vctrl)
.endc
.end
