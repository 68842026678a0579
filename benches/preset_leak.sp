* Coedra preset bench: the dlf's leakage with the filter phases at rest, {tag}
{header}
{cells}
.include {stdcells}
.include {root}/spice/pfd.spice
.include {root}/spice/divm.spice

* supplies
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vlo lo 0 0
Vpr preset 0 PWL(0 {vdd} 100n {vdd} 100.05n 0)

* the filter phases' real drivers at rest: the reference source held low through its 50 ohm,
* divm's clock stopped (the CML pair held apart), the detector held off
Vref src 0 0
Rsrc src ref_in 50
xrx ref_in ref vdd 0 ref_rx
Cref ref 0 20f
Vckp ckp_s 0 {vckp}
Vckn ckn_s 0 {vckn}
Rckp ckp_s ckp 880
Rckn ckn_s ckn 880
xc2c ckp ckn clk vcc vdd 0 cml2cmos
xdiv clk vdd vdd div vdd 0 divm
Cdiv div 0 20f
xpfd ref div lo up upb dn dnb vdd 0 pfd
xph ref div up dn pt p1 p2 vdd 0 dlf_phase
.nodeset v(xph.fx)={vdd} v(xph.fy)=0 v(xph.fqb)={vdd} v(xph.q)=0 v(xph.clr)={vdd} v(xph.rst)=0

* bench: preset puts the nodes at 0.8 or 0.2 vdd, then vpre goes to vdd/2 (the worst case for
* the preset switches)
Vph vph 0 PWL(0 {v08} 120n {v08} 130n {vh})
Vpl vpl 0 PWL(0 {v02} 120n {v02} 130n {vh})
x3 vs3 vc3 pt p1 p2 preset vph vdd 0 dlf
x4 vs4 vc4 pt p1 p2 preset vpl vdd 0 dlf

* rshunt 1e12, 1 pA a volt: at 1e8 it drew 10 nA from each held node, as much as the limit
.options method=trap reltol=1e-4 abstol=1e-15 vntol=1e-7 rshunt=1e12
.control
set wr_singlescale
tran 1n 1.35u 0 5n
meas tran a3 find v(vc3) at=0.3u
meas tran b3 find v(vc3) at=1.3u
meas tran a4 find v(vc4) at=0.3u
meas tran b4 find v(vc4) at=1.3u
meas tran as3 find v(vs3) at=0.3u
meas tran bs3 find v(vs3) at=1.3u
meas tran as4 find v(vs4) at=0.3u
meas tran bs4 find v(vs4) at=1.3u
meas tran ac3 find v(x3.cc) at=0.3u
meas tran bc3 find v(x3.cc) at=1.3u
meas tran ac4 find v(x4.cc) at=0.3u
meas tran bc4 find v(x4.cc) at=1.3u
meas tran phmax max v(pt) from=0.3u to=1.3u
meas tran p1max max v(p1) from=0.3u to=1.3u
meas tran p2max max v(p2) from=0.3u to=1.3u
wrdata end.dat v(vc3)
.endc
.end
