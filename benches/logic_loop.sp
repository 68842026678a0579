* Coedra logic bench: the behavioural loop with the logic (Verilator, d_cosim) and its host
* case.inc sets the model's figures, the case and its stimulus as .param lines; logic.so is the
* logic and host wrapper built by vlnggen, model/ the model's folder (links in the run folder);
* .spiceinit loads the Verilog-A blocks.
.include case.inc
.include model/pfd_x.spice
.include model/oneshot_x.spice
.include model/dlf_phase_x.spice

vdd vdd 0 {vdd}

* reference, 50 ps edges: rising edges cross mid swing at ref_t0 + k tref, refb's ref_step
* later. Each is the sum of two pulses of 25 ps edges, so that the crossing (1 mV past mid swing)
* is a breakpoint and the bridge sees each edge there. After the host's stimulus ref follows
* refb; ref_stop stops it there, ref_off from the start. A ref_gap brings refa back that long after
* the stimulus (the ramp node below), a whole number of periods so in the low phase.
.param va={vdd*(1-ref_off)/2} vb={vdd*(1-ref_stop)/2} tb={ref_t0+ref_step}
.param gap={ref_gap > 0 ? ref_gap : 1}
.param da={va*2m/vdd} db={vb*2m/vdd} pw={tref/2-25p}
vra1 ra1 0 pulse(0 {va+da} {ref_t0-25p} 25p 25p {pw} {tref})
vra2 ra2 0 pulse(0 {va-da} {ref_t0} 25p 25p {pw} {tref})
vrb1 rb1 0 pulse(0 {vb+db} {tb-25p} 25p 25p {pw} {tref})
vrb2 rb2 0 pulse(0 {vb-db} {tb} 25p 25p {pw} {tref})
bref ref 0 v = (v(stim) < {vdd/2} || v(ramp) > {gap}) ? v(ra1) + v(ra2) : v(rb1) + v(rb2)

* host clock, asynchronous to ref, and host reset
vhclk hclk 0 pulse(0 {vdd} {hclk_t0} 100p 100p {hclk_per/2-100p} {hclk_per})
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
* case number, most significant bit first
vc4 c4 0 {case_b4*vdd}
vc3 c3 0 {case_b3*vdd}
vc2 c2 0 {case_b2*vdd}
vc1 c1 0 {case_b1*vdd}
vc0 c0 0 {case_b0*vdd}

* after the stimulus: a relative step of the oscillator's frequency, and a leakage out of vs
* that sweeps one sine period (the ramp node holds the seconds since the stimulus)
bshift shift 0 v = {fjump} * v(stim) / {vdd}
bramp 0 ramp i = v(stim) / {vdd}
cramp ramp 0 1
rramp ramp 0 1e12
bleak vs 0 i = {leak_amp} * sin(2 * pi * min(v(ramp), {leak_period}) / {leak_period})

* to the logic, threshold at mid swing
ain [ref div hclk rst_n c4 c3 c2 c1 c0] [d_ref d_div d_hclk d_rst_n d_c4 d_c3 d_c2 d_c1 d_c0] adc_lv
.model adc_lv adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* the logic and its host (first node of each vector its most significant bit)
alogic [d_hclk d_rst_n d_ref d_div d_up d_dn d_c4 d_c3 d_c2 d_c1 d_c0]
+ [d_en d_preset d_run d_vsel1 d_vsel0 d_b4 d_b3 d_b2 d_b1 d_b0 d_t4 d_t3 d_t2 d_t1 d_t0 d_m1 d_m0
+ d_stim d_mark d_done d_fail d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] logic_m
.model logic_m d_cosim(simulation="./logic.so" delay={logic_delay})
* the stimulus acts 2 ns after ref's falling edge, in the middle of its low phase
astim d_stim d_stimd stim_m
.model stim_m d_buffer(rise_delay=2n fall_delay=2n)

* detector (held in reset while run is low), one-shot, filter phases
xpfd d_ref d_div d_run d_up d_dn pfd_x tck={pfd_tck} trst={pfd_trst} tskew={pfd_tskew}
xos d_div d_fs oneshot_x tpi={tpi}
xph d_ref d_div d_up d_dn d_pt d_p1 d_p2 dlf_phase_x tff={ph_tff} ts={ph_ts} tpt={ph_tpt}
+ tgap1={ph_tgap1} tp1={ph_tp1} tgap2={ph_tgap2} tp2={ph_tp2} tclr={ph_tclr}

* back to analog, 0..vdd, 30 ps edges
aout [d_up d_dn d_pt d_p1 d_p2 d_fs d_run d_en d_preset d_vsel1 d_vsel0 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_m1 d_m0 d_stimd d_done]
+ [up dn pt p1 p2 fs run en preset vsel1 vsel0 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 m1 m0 stim done] dac_lv
.model dac_lv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* pump and FVC (currents from the trim pins), filter, preset level
ncp up dn t4 t3 t2 t1 t0 vs vdd 0 cp_m
.model cp_m cp_trim icp0={icp0} icp_w0={icp_w0} icp_w1={icp_w1} icp_w2={icp_w2} icp_w3={icp_w3}
+ icp_w4={icp_w4} mis={cp_mis} ileak={cp_leak}
nfvc fs run t4 t3 t2 t1 t0 vs vdd 0 fvc_m
.model fvc_m fvc_trim icp0={icp0} icp_w0={icp_w0} icp_w1={icp_w1} icp_w2={icp_w2} icp_w3={icp_w3}
+ icp_w4={icp_w4} ratio={fvc_ratio} tref={tref} tpi={tpi} serr={fvc_serr}
ndlf vs vctrl pt p1 p2 preset vpre vdd 0 dlf_m
.model dlf_m dlf cs={cs} ch={ch} cf={cf} cc={cc} ron={ron} rpre={rpre}
npre vsel1 vsel0 en vpre vdd 0 vpre_m
.model vpre_m vpre_sel vmid={vmid} vlo={vlo} vhi={vhi} rvpre={rvpre}

* oscillator and dividers: divided edges only
nosc vctrl en b4 b3 b2 b1 b0 m1 m0 shift div oscx oscy vdd 0 osc_m
.model osc_m divosc_bank bank_a={bank_a} bank_b={bank_b} bank_c={bank_c} kr1={kr1} kr2={kr2}
+ vmax={vdd} start_d0={start_d0} start_tau={start_tau} tr={div_tr}
.ic v(oscx)=1 v(oscy)=0
* div's load: the detector's, the counter's and the FVC's clock inputs
cdiv div 0 20f

.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7
.csparam tstep={tstep} tstop={tstop} tmax={tmax}
.control
* the run ends at tstop, or once the host has ended its program
stop when v(done) > 0.5
tran $&tstep $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata analog.txt v(ref) v(div) v(vctrl)
eprint d_en d_preset d_run d_vsel1 d_vsel0 d_b4 d_b3 d_b2 d_b1 d_b0 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_m1 d_m0 d_stim d_mark d_done d_fail d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 > events.txt
.endc
.end
