* Coedra oscillator: band {band} at vctrl {vctrl} V, {tag}, {start}
{header}
{cells}

* supplies, enable and band pins ({start})
Vdd vdd 0 {vdd_src}
Vcc vcc 0 {vcc_src}
Ven en 0 {en_src}
Vctl vc 0 {vctrl_src}
Vband4 band4 0 {band4}
Vband3 band3 0 {band3}
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}

* bias, control stage and ring as in pll_core
xbias en 0 0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
xctl vc tune i_ctl enhb vdd vcc 0 vco_ctl
xring tune band4 band3 band2 band1 band0 outp outn i_ring enhb vcc 0 vco_ring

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

* bias_gen's operating point at this temperature, when known: the operating point of each run
* then converges directly instead of by gmin stepping
{nodeset}

* the whole-loop bench's options; KLU left out, slower on this deck
* rshunt 1e12: at 1e8 the node shunts lifted the ring's tail base line 7 to 9 mV
.options method={method} reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e12

* one run from the operating point for each band and control voltage
.control
set wr_singlescale
{op_print}
* a trailing 0 each, so that one point still makes a vector
compose vcs values {vctrls} 0
compose stops values {tstops} 0
compose steps values {steps} 0
compose b4s values {b4s} 0
compose b3s values {b3s} 0
compose b2s values {b2s} 0
compose b1s values {b1s} 0
compose b0s values {b0s} 0
foreach k {index}
  let vk = vcs[$k]
  let tk = stops[$k]
  let sk = steps[$k]
  let b4k = b4s[$k]
  let b3k = b3s[$k]
  let b2k = b2s[$k]
  let b1k = b1s[$k]
  let b0k = b0s[$k]
{fixed}  alter vctl dc = $&vk
{fixed}  alter vband4 dc = $&b4k
{fixed}  alter vband3 dc = $&b3k
{fixed}  alter vband2 dc = $&b2k
{fixed}  alter vband1 dc = $&b1k
{fixed}  alter vband0 dc = $&b0k
  tran $&sk $&tk 0 $&sk
{measures}
  wrdata {name}.$k {saves}
end
.endc
.end
