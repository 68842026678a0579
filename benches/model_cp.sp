* Coedra model bench: pump current at code 0 and each single trim bit, and the FVC source, {tag}
{header}
{cells}

* supplies, bias_gen on
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vlo lo 0 0
xbias en lo lo icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* the other outputs into diodes like their blocks' inputs
xqr i_ring i_ring 0 0 npn13G2 Nx=1
xqd1 i_div i_div 0 0 npn13G2 Nx=1
xqd2 i_div i_div 0 0 npn13G2 Nx=1
xqb i_buf i_buf 0 0 npn13G2 Nx=1

* static up and dn through the detector's own output drivers
Vua ua 0 {vdd}
Vda da 0 0
xdu ua up upb vdd 0 pfd_drv
xdd da dn dnb vdd 0 pfd_drv

Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* pump, vs held at {vs} V
xcp up upb dn dnb vs icp_ref trim4 trim3 trim2 trim1 trim0 ifvc vdd 0 cp
Vvs vs 0 {vs}

* ifvc into the fvc's input diode, fvc idle and its vs apart
Vifvc ifvc ifvcin 0
xfvc lo lo ifvcin lo lo vsf vdd 0 fvc
Vsf vsf 0 {vs}

* bench: 10 G on every node, without which the bias core has no operating point at ff_cold
.options reltol=1e-4 abstol=1e-13 rshunt=1e10
.control
compose t4s values {t4s}
compose t3s values {t3s}
compose t2s values {t2s}
compose t1s values {t1s}
compose t0s values {t0s}
foreach k {index}
  let x4 = t4s[$k]
  let x3 = t3s[$k]
  let x2 = t2s[$k]
  let x1 = t1s[$k]
  let x0 = t0s[$k]
  alter vt4 dc = $&x4
  alter vt3 dc = $&x3
  alter vt2 dc = $&x2
  alter vt1 dc = $&x1
  alter vt0 dc = $&x0
  alter vua dc = {vdd}
  alter vda dc = 0
  op
  let iup = i(vvs)
  let ifvc = i(vifvc)
  print iup ifvc
  alter vua dc = 0
  alter vda dc = {vdd}
  op
  let idn = -i(vvs)
  print idn
end
.endc
.end
