* Coedra step bench: fit run of the oscillator and dividers, {tag}, band {band}, M = 7, vctrl {vctrl} V
{header}
{cells}
.include {stdcells}
.include {root}/spice/divm.spice

* supplies and enable on from the operating point, as in the loop deck
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vvs1 vsel1 0 0
Vvs0 vsel0 0 0
Vm1 m1 0 {vdd}
Vm0 m0 0 {vdd}
{band_sources}

* bias
xbias en vsel1 vsel0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* icp_ref's load: the pump's input diode, estimated by one nmos diode
xmicp icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* bench: the control voltage held
Vctrl vctrl 0 {vctrl}

* oscillator with its real loads
xctl vctrl tune i_ctl enhb vdd vcc 0 vco_ctl
xring tune band4 band3 band2 band1 band0 outp outn i_ring enhb vcc 0 vco_ring
xbuf outp outn clk_p clk_n i_buf vcc 0 outbuf
Cop clk_p 0 150f
Con clk_n 0 150f

* divider chain
xd1 outp outn d1p d1n i_div vcc 0 cml_div2
xd2 d1p d1n d2p d2n i_div vcc 0 cml_div2
xc2c d2p d2n ck4 vcc vdd 0 cml2cmos
xdivm ck4 m1 m0 div vdd 0 divm
* div's load: the pfd's and the fvc's clock inputs, estimated
Cdiv div 0 20f

* The ring rests at its balance in the operating point, so one node is kicked, 100 uA for
* 100 ps, before the timed windows.
Ikick vcc xring.p1 PWL(0 0 {kicks})

* bias cores' nodes from the loop deck's operating point at the corner
{nodeset}

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e8
.save v(div) v(ck4) v(xdivm.divi)
.control
set wr_singlescale
set wr_vecnames
tran 2p {t_stop} 0 {maxstep}
wrdata fit.dat v(div) v(ck4) v(xdivm.divi)
.endc
.end
