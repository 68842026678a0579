* Coedra model bench: the behavioural loop at N = {n}, started in lock, reference stepped {step_ps} ps at {t_step} s, {tag}
.include {model}/pfd_x.spice
.include {model}/oneshot_x.spice
.include {model}/dlf_phase_x.spice

Vdd vdd 0 {vdd}

* reference at the detector, 50 ps edges; every edge {step_ps} ps later from {t_step} s, in a low half
Vrefa refa 0 PULSE(0 {vdd} {td} 50p 50p {pw} {tref})
Vrefb refb 0 PULSE(0 {vdd} {td_step} 50p 50p {pw} {tref})
Bref ref 0 V = time < {t_step} ? v(refa) : v(refb)

* filter preset to the lock voltage, detector and FVC off, until release
Vpreset preset 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel_end} 0)
Ven en 0 PWL(0 0 {t_rel} 0 {t_rel_end} {vdd})
Vpre vpre 0 {vlock}

* to the logic, threshold at mid swing
aref [ref en div] [d_ref d_en d_div] adc_lv
.model adc_lv adc_bridge(in_low={vmid} in_high={vmid} rise_delay=1p fall_delay=1p)

* detector, one-shot, filter phases
xpfd d_ref d_div d_en d_up d_dn pfd_x tck={pfd_tck} trst={pfd_trst} tskew=0
xos d_div d_fs oneshot_x tpi={tpi}
xph d_ref d_div d_up d_dn d_pt d_p1 d_p2 dlf_phase_x tff={ph_tff} ts={ph_ts} tpt={ph_tpt}
+ tgap1={ph_tgap1} tp1={ph_tp1} tgap2={ph_tgap2} tp2={ph_tp2} tclr={ph_tclr}

* back to analog, 0..vdd, 30 ps edges
adac [d_up d_dn d_pt d_p1 d_p2 d_fs] [up dn pt p1 p2 fs] dac_lv
.model dac_lv dac_bridge(out_low=0 out_high={vdd} out_undef={vmid} t_rise=30p t_fall=30p)

* pump at the trim code, FVC, filter
ncp up dn vs vdd 0 cp_m
.model cp_m cp icp={icp} mis=0 ileak=0
nfvc fs en vs vdd 0 fvc_m
.model fvc_m fvc ifvc={ifvc} tref={tref} tpi={tpi} serr={serr}
ndlf vs vctrl pt p1 p2 preset vpre vdd 0 dlf_m
.model dlf_m dlf cs={cs} ch={ch} cf={cf} cc={cc} ron={ron} rpre=10

* oscillator and dividers: the chosen band's measured curve about the lock voltage, over N
ndiv vctrl div divx divy vdd 0 divosc_m
.model divosc_m divosc f0={f0} kv={kv} kv2={kv2} v0={vlock} k=8 duty={duty} tr=40p
.ic v(divx)={x0} v(divy)={y0}
Cdiv div 0 20f

.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
set wr_singlescale
tran 1p {t_stop} 0 {maxstep}
let t_end = time[length(time) - 1]
print t_end
wrdata {name}.dat v(ref) v(div)
.endc
.end
