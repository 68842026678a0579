* vco_noise start-up: tuning current and ring tail bias from enable, band {band}, {tag}
{header}
{cells}

* supplies; enable at {ten} s, vsel 00, so vpre = vmid presets vctrl as in the bias wait; then
* disabled for {toff1} s and for {toff2} s
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 pwl({en_pwl})
{band_sources}
xbias en 0 0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* the dlf's preset load on vpre: 104 pF behind 300 ohm
Rpre vpre vc 300
Cpre vc 0 104p
xctl vc tune i_ctl enhb vdd vcc 0 vco_ctl
* bench: ammeter on the tune current
Vmt tune tunem 0
xring tunem band4 band3 band2 band1 band0 outp outn i_ring enhb vcc 0 vco_ring
* bench: each stage's outputs tied by 10 ohm, so the ring rests at its balance, which leaves its
* tune pin as it is and lets the 8 us run take 2 ns steps
Rhold1 xring.p1 xring.n1 10
Rhold2 xring.p2 xring.n2 10
Rhold3 outp outn 10
* the dividers' and buffer's bias loads as diodes like their inputs (the held ring drives no
* divider, and a CML divider with its inputs at rest would run free)
xqdiv1 i_div i_div ediv1 0 0 npn13G2_5t Nx=1
xrdiv1 ediv1 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqdiv2 i_div i_div ediv2 0 0 npn13G2_5t Nx=1
xrdiv2 ediv2 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqbuf i_buf i_buf ebuf 0 0 npn13G2_5t Nx=1
xrbuf ebuf 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0

* The tuning bench's options with tighter tolerances for a 0.1 % figure, and no node shunts: their
* 100 Mohm at every node, the resistor's inner nodes too, leak about 60 nA through RF once the fast
* charge ends and move gf 6 mV in the next 10 us, a drift that no device makes.
.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-6 chgtol=1e-16
.tran {step} {tstop} 0 {tmax}

.control
run
meas tran i_fin avg i(vmt) from={tfin0} to={tfin}
meas tran i_late avg i(vmt) from={tlate0} to={tlate1}
meas tran i_count find i(vmt) at={tcount}
* the ring's tails by their emitter resistors' volts: stage 1's main and latch tail
meas tran main_fin avg v(xring.rm1) from={tfin0} to={tfin}
meas tran main_late avg v(xring.rm1) from={tlate0} to={tlate1}
meas tran main_count find v(xring.rm1) at={tcount}
meas tran main_high max v(xring.rm1) from={tcount} to={tfin}
meas tran main_low min v(xring.rm1) from={tcount} to={tfin}
meas tran latch_fin avg v(xring.rl1) from={tfin0} to={tfin}
meas tran latch_count find v(xring.rl1) at={tcount}
* the first count after each re-enable
meas tran i_reen1 find i(vmt) at={tcount1}
meas tran main_reen1 find v(xring.rm1) at={tcount1}
meas tran latch_reen1 find v(xring.rl1) at={tcount1}
meas tran i_reen2 find i(vmt) at={tcount2}
meas tran main_reen2 find v(xring.rm1) at={tcount2}
meas tran latch_reen2 find v(xring.rl1) at={tcount2}
let t_end = time[length(time) - 1]
print t_end
.endc
.end
