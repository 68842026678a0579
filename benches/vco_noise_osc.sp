* vco_noise oscillator: band {band}, vctrl {vctrl} V, {tag}
{header}
{cells}

* supplies, enable, band pins
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vctl vc 0 {vctrl}
{band_sources}

* bias, control stage and ring as in the tuning bench
xbias en 0 0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
xctl vc tune i_ctl enhb vdd vcc 0 vco_ctl
* bench: ammeter on the tune current
Vmt tune tunem 0
* bench: ammeter on the ring's bias, and a step added to it for the ring's df/dI
Vmring i_ring ringbias 0
Istep vcc ringbias dc {ibias_step}
xring tunem band4 band3 band2 band1 band0 outp outn ringbias enhb vcc 0 vco_ring

* the ring's loads: output buffer into 150 fF a side, both dividers on i_div
Vbuf vcc vccbuf 0
xbuf outp outn clk_p clk_n i_buf vccbuf 0 outbuf
Cclkp clk_p 0 150f
Cclkn clk_n 0 150f
xd1 outp outn d1p d1n i_div vcc 0 cml_div2
xd2 d1p d1n d2p d2n i_div vcc 0 cml_div2

* bench: one 9 fC kick into the first stage, which rests at its balance in the operating point
Ikick vcc xring.p1 PWL(0 0 10p 300u 40p 300u 50p 0)

* the tuning bench's options
* rshunt 1e12: at 1e8 the node shunts lifted the ring's tail base line 7 to 9 mV
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e12

.control
op
print i(vmt)
print i(vmring)
print v(xring.tailbase)
tran {step} {tstop} 0 {step}
wrdata {wave} v(outp)-v(outn)
.endc
.end
