* vco_noise: tuning path noise at band {band}, vctrl {vctrl} V
{header}
{cells}
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vlo lo 0 0
vc vc 0 dc {vctrl} ac 1
* two bias_gen: xbg's i_ctl feeds vco_ctl, xbr biases the ring, dividers and buffer, so the
* tuning path's share is told apart from the ring's own bias
xbg vdd lo lo 0 irg0 ictl idv0 ibf0 vpre0 vdd vcc 0 bias_gen
xbr vdd lo lo 0 irg ictl1 idv ibf vpre vdd vcc 0 bias_gen
xc vc t ictl vdd vcc 0 vco_ctl
xr t {bits} op on irg vcc 0 vco_ring
xd1 op on d1p d1n idv vcc 0 cml_div2
xd2 d1p d1n d2p d2n idv vcc 0 cml_div2
xb op on bp bn ibf vcc 0 outbuf
* unused outputs into diodes like their blocks'
xqa irg0 irg0 0 0 npn13G2 Nx=1
xqb idv0 idv0 0 0 npn13G2 Nx=2
xqc ibf0 ibf0 0 0 npn13G2 Nx=1
vcl ictl1 vcc 0
* KLU off: it breaks .noise
.options sparse
.control
op
print v(t) v(xr.em1) i(vc)
noise v(xr.em1) vc lin 50 1e6 50e6 1
setplot noise1
set filetype=ascii
write {raw} all
.endc
.end
