* vco_noise: tuning path and ring tail bias noise at band {band}, vctrl {vctrl} V, {tag}
{header}
{cells}

* supplies, enable, band pins
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vctl vc 0 dc {vctrl} ac 1
{band_sources}

* Two bias_gen at one working point: xbg's i_ctl feeds vco_ctl and xbias feeds the rest as in the
* tuning bench, so that the tuning path's share is told apart from the ring's own bias.
xbias en 0 0 icp_ref i_ring i_ctl1 i_div i_buf vpre enhb vdd vcc 0 bias_gen
xbg en 0 0 icp_ref0 i_ring0 i_ctl i_div0 i_buf0 vpre0 enhb0 vdd vcc 0 bias_gen
* outputs left over into loads like their blocks'
xmctl1 i_ctl1 i_ctl1 vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
xqring0 i_ring0 i_ring0 ering0 0 npn13G2 Nx=2
xrring0 ering0 0 0 rppd w=1e-6 l=7.42e-6 m=1 b=0
xqdiv1 i_div0 i_div0 ediv1 0 0 npn13G2_5t Nx=1
xrdiv1 ediv1 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqdiv2 i_div0 i_div0 ediv2 0 0 npn13G2_5t Nx=1
xrdiv2 ediv2 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqbuf i_buf0 i_buf0 ebuf 0 0 npn13G2_5t Nx=1
xrbuf ebuf 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0

* control stage and ring
xctl vc tune i_ctl enhb vdd vcc 0 vco_ctl
* bench: ammeter on the tune current
Vmt tune tunem 0
xring tunem band4 band3 band2 band1 band0 outp outn i_ring enhb vcc 0 vco_ring

* the ring's loads as in the tuning bench
Vbuf vcc vccbuf 0
xbuf outp outn clk_p clk_n i_buf vccbuf 0 outbuf
Cclkp clk_p 0 150f
Cclkn clk_n 0 150f
xd1 outp outn d1p d1n i_div vcc 0 cml_div2
xd2 d1p d1n d2p d2n i_div vcc 0 cml_div2

* the tuning bench's options; KLU stays off, it breaks .noise
* rshunt 1e12: at 1e8 the node shunts lifted the ring's tail base line 7 to 9 mV
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e12

.control
op
print i(vmt)
noise v(xring.em1) vctl lin 50 1e6 50e6 1
setplot noise1
set filetype=ascii
write {raw} all
* the ring's fixed tail bias: every tail's base line, not referred
noise v(xring.tailbase) vctl lin 50 1e6 50e6 1
setplot noise3
write {raw_bias} all
.endc
.end
