* Coedra feedback divider driven by the ring: band 31 at vctrl = vdd, {tag}, M = 7, 6, 5, 4
{header}
{cells}
.include {stdcells}
{levels}

* supplies and enable, control at vdd, every band bit set
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vctl vc 0 {vdd}
Vband band 0 {vdd}

* M register written 7, 6, 5, 4 in turn
Vm1 m1 0 PWL({m1})
Vm0 m0 0 PWL({m0})

* bias, control stage and ring as in pll_core
xbias en 0 0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
xctl vc tune i_ctl enhb vdd vcc 0 vco_ctl
xring tune band band band band band outp outn i_ring enhb vcc 0 vco_ring

* output buffer into the pads' 150 fF
xbuf outp outn clk_p clk_n i_buf vcc 0 outbuf
Cclkp clk_p 0 150f
Cclkn clk_n 0 150f

* feedback divider as in pll_core, both CML stages on i_div
xd1 outp outn d1p d1n i_div vcc 0 cml_div2
xd2 d1p d1n d2p d2n i_div vcc 0 cml_div2
xc2c d2p d2n ck4 vcc vdd 0 cml2cmos
xdivm ck4 m1 m0 div vdd 0 divm
* the detector's inputs
Cdiv div 0 10f

* The ring rests at its balance in the operating point, so its first stage is kicked.
Ikick vcc xring.p1 PWL({kick})

* divm's floating nodes are held by .ic at the operating point found with a 10 Mohm shunt and
* released at the first step. At ff_cold and 105 C no operating point converges with them free.
{start}

* rshunt gives the TSPC dynamic nodes a DC path, 100 Mohm in the transient
.options method=trap reltol=1e-3 chgtol=1e-16 rshunt={rshunt}

.control
set wr_singlescale
if {op_only}
  op
  print all > {name}.op
else
  tran {step} {tstop} 0 {step}
{measures}
  wrdata {name}.dat v(outp)-v(outn) v(d1p)-v(d1n) v(d2p)-v(d2n) v(ck4) v(div)
end
.endc
.end
