* fvc bench: loop gain of the replica servo at vs of 20, 50 and 80 % of vdd, {tag}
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
* its other outputs into diodes like their blocks' (ring, dividers, buffer)
xqr i_ring i_ring 0 0 npn13G2 Nx=1
xqd1 i_div i_div 0 0 npn13G2 Nx=1
xqd2 i_div i_div 0 0 npn13G2 Nx=1
xqb i_buf i_buf 0 0 npn13G2 Nx=1

* pump idle on vs at trim code 16, ifvc from its mirror
xcp lo vdd lo vdd vs icp_ref vdd lo lo lo lo ifvc vdd 0 cp
Vvs vs 0 {vs}

* converter in lock, run high, ref and div idle
x1 lo lo ifvc en en vs vdd 0 fvc
* bench: both one-shots held within their pulse, the sinks on
Vpd x1.Dqn 0 0
Vpr x1.Rqn 0 0
* bench: the replica's sink is on for a fraction d of each period, so its source is scaled by 1/d
* to hold vsrv at the lock's balance; d is found first with vsrv and vr held at the lock's values
Vsrc x1.vrsrc x1.vr 0
Fbal 0 x1.vr Vsrc {f_bal:.6g}
{hold}

* servo opened at MPC's gate, Middlebrook's double injection at the break
Vx xj x1.voi 0
Vy xj x1.vo dc 0 ac 1
Iinj 0 xj dc 0 ac 0

.options reltol=1e-4 abstol=1e-13 rshunt=1e10
.nodeset v(x1.vo)={vo} v(x1.vsrv)={vsrv} v(x1.vr)={vs}
.control
set wr_singlescale
set wr_vecnames
op
let i_src = i(vsrc)
print v(x1.vo) v(x1.vsrv) v(x1.vr) i_src {print_hold}
if {ac}

* vs at 50 % of vdd
alter vvs dc = {vs50}
op
print v(x1.vo) v(x1.vsrv) v(x1.vr)
ac dec 40 1k 10g
let tv = -v(x1.vo) / v(x1.voi)
set voltplot = $curplot
alter vy acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let tc = i(vy) / i(vx)
let tl = ({{$voltplot}}.tv * tc - 1) / ({{$voltplot}}.tv + tc + 2)
let tr = real(tl)
let ti = imag(tl)
wrdata {case}_vs50.dat tr ti

* vs at 20 % of vdd
alter vy acmag = 1
alter iinj acmag = 0
alter vvs dc = {vs20}
op
print v(x1.vo) v(x1.vsrv) v(x1.vr)
ac dec 40 1k 10g
let tv = -v(x1.vo) / v(x1.voi)
set voltplot = $curplot
alter vy acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let tc = i(vy) / i(vx)
let tl = ({{$voltplot}}.tv * tc - 1) / ({{$voltplot}}.tv + tc + 2)
let tr = real(tl)
let ti = imag(tl)
wrdata {case}_vs20.dat tr ti

* vs at 80 % of vdd
alter vy acmag = 1
alter iinj acmag = 0
alter vvs dc = {vs80}
op
print v(x1.vo) v(x1.vsrv) v(x1.vr)
ac dec 40 1k 10g
let tv = -v(x1.vo) / v(x1.voi)
set voltplot = $curplot
alter vy acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let tc = i(vy) / i(vx)
let tl = ({{$voltplot}}.tv * tc - 1) / ({{$voltplot}}.tv + tc + 2)
let tr = real(tl)
let ti = imag(tl)
wrdata {case}_vs80.dat tr ti
end
.endc
.end
