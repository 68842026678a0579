* Coedra oscillator: band {band} at vctrl {vctrl} V, {tag}, {start}
{header}
{cells}

* supplies, enable and band pins ({start})
Vdd vdd 0 {vdd_src}
Vcc vcc 0 {vcc_src}
Ven en 0 {vdd_src}
Vctl vc 0 {vctrl_src}
Vband4 band4 0 {band4}
Vband3 band3 0 {band3}
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}

* bias, control stage and ring as in pll_core
xbias en 0 0 icp_ref i_ring i_ctl i_div i_buf vpre vdd vcc 0 bias_gen
xctl vc tune i_ctl vdd vcc 0 vco_ctl
xring tune band4 band3 band2 band1 band0 outp outn i_ring vcc 0 vco_ring

* the ring's loads: output buffer into the pads' 150 fF (its supply through Vbuf), both
* dividers on i_div
Vbuf vcc vccbuf 0
xbuf outp outn clk_p clk_n i_buf vccbuf 0 outbuf
Cclkp clk_p 0 150f
Cclkn clk_n 0 150f
xd1 outp outn d1p d1n i_div vcc 0 cml_div2
{second_divider}

* The ring rests at its balance in the operating point, so its first stage is kicked before
* anything is timed.
Ikick vcc xring.p1 PWL({kick})

* the whole-loop bench's options; KLU left out, slower on this deck
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e8

* one run from the operating point for each control voltage
.control
set wr_singlescale
* a trailing 0 each, so that one point still makes a vector
compose vcs values {vctrls} 0
compose stops values {tstops} 0
compose steps values {steps} 0
foreach k {index}
  let vk = vcs[$k]
  let tk = stops[$k]
  let sk = steps[$k]
  {alter}
  tran $&sk $&tk 0 $&sk
{measures}
  wrdata {name}.$k {saves}
end
.endc
.end
