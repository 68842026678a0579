* vco_noise start-up: tuning current from enable, band {band}
{header}
{cells}
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vlo lo 0 0
* enable at {ten} s; vsel 00: vpre = vmid presets vctrl, as in the bias wait
ven en 0 pwl(0 0 {ten} 0 {ten_r} {vdd})
xbg en lo lo 0 irg ictl idv ibf vpre vdd vcc 0 bias_gen
* the dlf's preset load on vpre: 104 pF behind 300 ohm
rpre vpre vc 300
cpre vc 0 104p
xc vc t ictl vdd vcc 0 vco_ctl
* tuning current measured into the ring's tune pin
vmt t tr 0
xr tr {bits} op on irg vcc 0 vco_ring
* each stage's outputs tied: the ring held at its balance, which leaves its tune pin as it is
* and lets the 8 us run take 2 ns steps
rhold1 xr.p1 xr.n1 10
rhold2 xr.p2 xr.n2 10
rhold3 op on 10
* the dividers' and buffer's bias loads as npn diodes like theirs (the held ring drives no divider,
* and a CML divider with its inputs at rest would run free)
xqd idv idv 0 0 npn13G2 Nx=2
xqb ibf ibf 0 0 npn13G2 Nx=1
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16
.tran {step} {tstop} 0 {step}
.control
run
meas tran i_fin avg i(vmt) from={tfin0} to={tstop}
meas tran i_late avg i(vmt) from={tlate0} to={tlate1}
meas tran i_count find i(vmt) at={tcount}
let t_end = time[length(time) - 1]
print t_end
.endc
.end
