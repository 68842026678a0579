* cp bench: one mismatch sample, seed {seed}, {state} at vs {vs_pct} % of vdd, {tag}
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

* trim code 16
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* pump at vs, its ifvc into the fvc's input diode
xcp up upb dn dnb vs icp_ref trim4 trim3 trim2 trim1 trim0 ifvc vdd 0 cp
Vvs vs 0 {vs}
xfvc lo lo ifvc lo lo vsf vdd 0 fvc
Vsf vsf 0 {vs}

* bench: a shunt of 10 G on every node, without which the bias core has no operating point at ff_cold
.options reltol=1e-4 abstol=1e-13 rshunt=1e10
* bench: every node at its level without mismatch (the loop decks' operating point), as the
* first guess; the sample's own lies a few mV away
{nodeset}
.control
op
let {meas} = {expr}
print {meas}
.endc
.end
