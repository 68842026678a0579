* cp bench: loop gain of the pump's dummy-node buffer, vs at {vs_pct} % of vdd, code {code}, {state}, {tag}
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
* its other outputs into diodes like their blocks' (ring, dividers, buffer, vco_ctl's tail)
xqr i_ring i_ring 0 0 npn13G2 Nx=1
xqd1 i_div i_div 0 0 npn13G2 Nx=1
xqd2 i_div i_div 0 0 npn13G2 Nx=1
xqb i_buf i_buf 0 0 npn13G2 Nx=1

* static up and dn levels through the detector's own output drivers
Vua ua 0 {ua}
Vda da 0 {da}
xdu ua up upb vdd 0 pfd_drv
xdd da dn dnb vdd 0 pfd_drv

* trim code
Vt4 trim4 0 {t4}
Vt3 trim3 0 {t3}
Vt2 trim2 0 {t2}
Vt1 trim1 0 {t1}
Vt0 trim0 0 {t0}

* pump with the buffer opened at its feedback input gates, vs held
xcp up upb dn dnb vs icp_ref trim4 trim3 trim2 trim1 trim0 ifvc vdd 0 cp
* Middlebrook's double injection at the break: voltage in series, then current into the joint
Vx xj xcp.vdumi 0
Vy xj xcp.vdum dc 0 ac 1
Iinj 0 xj dc 0 ac 0
Vvs vs 0 {vs}
xfvc lo lo ifvc lo lo vsf vdd 0 fvc
Vsf vsf 0 {vs}

* bench: a shunt of 10 G on every node, without which the bias core has no operating point at ff_cold
.options reltol=1e-4 abstol=1e-13 rshunt=1e10
* bench: the first guess, every node from the loop decks' operating point (at 105 C, vdum at vs)
{nodeset}
.control
set wr_singlescale
set wr_vecnames
* 20 points a decade: the margins read at the crossing move by under 0.05 deg from 40
ac dec 20 1k 10g
let tv = -v(xcp.vdum) / v(xcp.vdumi)
alter vy acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
let tc = i(vy) / i(vx)
let tl = (ac1.tv * tc - 1) / (ac1.tv + tc + 2)
let tr = real(tl)
let ti = imag(tl)
wrdata {case}.dat tr ti
.endc
.end
