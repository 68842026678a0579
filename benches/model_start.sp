* Coedra model bench: tuning current's start-up and the vpre buffer into the preset load, {tag}
{header}
{cells}

* supplies; enable at {t_en} s with vsel 00 (vmid), then vsel 01 (vlo) from {t_lo} s and 10 (vhi)
* from {t_hi} s, as the Kv calibration steps it
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 PWL(0 0 {t_en} 0 {t_en_end} {vdd})
Vsel1 vsel1 0 PWL(0 0 {t_hi} 0 {t_hi_end} {vdd})
Vsel0 vsel0 0 PWL(0 0 {t_lo} 0 {t_lo_end} {vdd} {t_hi} {vdd} {t_hi_end} 0)
Vband4 band4 0 {b4}
Vband3 band3 0 {b3}
Vband2 band2 0 {b2}
Vband1 band1 0 {b1}
Vband0 band0 0 {b0}
xbias en vsel1 vsel0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen

* the filter's four capacitors in preset, as one load on vpre
Cpre vpre 0 {c_load}

* vctrl is vpre while preset holds the filter
xctl vpre tune i_ctl enhb vdd vcc 0 vco_ctl
* bench: ammeter on the tune current
Vmt tune tunem 0
xring tunem band4 band3 band2 band1 band0 outp outn i_ring enhb vcc 0 vco_ring
* bench: each stage's outputs tied by 10 ohm, so that the ring rests at its balance and the run
* takes long steps; the tune pin sees the same input as in a running ring
Rhold1 xring.p1 xring.n1 10
Rhold2 xring.p2 xring.n2 10
Rhold3 outp outn 10
* the dividers' and buffer's bias loads as diodes like their inputs
xqdiv1 i_div i_div ediv1 0 0 npn13G2_5t Nx=1
xrdiv1 ediv1 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqdiv2 i_div i_div ediv2 0 0 npn13G2_5t Nx=1
xrdiv2 ediv2 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
xqbuf i_buf i_buf ebuf 0 0 npn13G2_5t Nx=1
xrbuf ebuf 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
* icp_ref's load: the pump's input diode, estimated by one nmos diode
xmicp icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* vco_noise's start-up options: no node shunts, which would leak through vco_ctl's 10 Mohm filter
.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-6 chgtol=1e-16
.tran {step} {t_stop} 0 {t_max}

.control
set wr_singlescale
run
let t_end = time[length(time) - 1]
print t_end
wrdata start.dat i(vmt) v(vpre)
.endc
.end
