* cp bench: static up and dn currents, {tag}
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
Vua ua 0 {vdd}
Vda da 0 0
xdu ua up upb vdd 0 pfd_drv
xdd da dn dnb vdd 0 pfd_drv

* trim code 16
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* pump, vs held as the measurement
xcp up upb dn dnb vs icp_ref trim4 trim3 trim2 trim1 trim0 ifvc vdd 0 cp
Vvs vs 0 {vs50}

* ifvc into the fvc's input diode, fvc idle and its vs apart
Vifvc ifvc ifvcin 0
xfvc lo lo ifvcin lo lo vsf vdd 0 fvc
Vsf vsf 0 {vs50}

* bench: a shunt of 10 G on every node, without which the bias core has no operating point at ff_cold
.options reltol=1e-4 abstol=1e-13 rshunt=1e10
.control
* code 16, vs at 0.5 vdd
op
let up_c16 = i(vvs)
let ifvc_a = i(vifvc)
print up_c16 ifvc_a
alter vua dc = 0
alter vda dc = {vdd}
op
let dn_c16 = -i(vvs)
print dn_c16
* code 16, vs at 0.2 vdd
alter vvs dc = {vs20}
op
let dn_vs20 = -i(vvs)
print dn_vs20
alter vua dc = {vdd}
alter vda dc = 0
op
let up_vs20 = i(vvs)
print up_vs20
* code 16, vs at 0.8 vdd
alter vvs dc = {vs80}
op
let up_vs80 = i(vvs)
print up_vs80
alter vua dc = 0
alter vda dc = {vdd}
op
let dn_vs80 = -i(vvs)
print dn_vs80
* code 0, vs at 0.5 vdd
alter vvs dc = {vs50}
alter vt4 dc = 0
op
let dn_c0 = -i(vvs)
print dn_c0
alter vua dc = {vdd}
alter vda dc = 0
op
let up_c0 = i(vvs)
print up_c0
* code 31
alter vt4 dc = {vdd}
alter vt3 dc = {vdd}
alter vt2 dc = {vdd}
alter vt1 dc = {vdd}
alter vt0 dc = {vdd}
op
let up_c31 = i(vvs)
print up_c31
alter vua dc = 0
alter vda dc = {vdd}
op
let dn_c31 = -i(vvs)
print dn_c31
.endc
.end
