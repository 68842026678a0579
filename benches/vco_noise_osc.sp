* vco_noise oscillator: band {band}, vctrl {vctrl} V, {tag}
{header}
{cells}
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vlo lo 0 0
vc vc 0 {vctrl}
* bias_gen enabled, vsel 00
xbg vdd lo lo icp irg ictl idv ibf vpre vdd vcc 0 bias_gen
xc vc t ictl vdd vcc 0 vco_ctl
xr t {bits} op on irg vcc 0 vco_ring
* the ring's loads as in pll_core
xd1 op on d1p d1n idv vcc 0 cml_div2
xd2 d1p d1n d2p d2n idv vcc 0 cml_div2
xb op on bp bn ibf vcc 0 outbuf
* start-up kick into the first stage
ik xr.p1 0 pulse(0 300u 0 10p 10p 30p 1)
.options method=trap reltol=1e-3 chgtol=1e-16
.tran {step} {tstop} 0 {step}
.control
run
wrdata {wave} v(op)-v(on)
.endc
.end
