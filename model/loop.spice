* Coedra behavioural model: the closed loop, at the top level of a deck.
* A deck .includes params.spice (and may override figures after it), then this file, and loads
* build/osdi/{vco,dlf,cp,fvc}.osdi. Analog nodes: ref vdd vs vctrl vpre preset outp outn.
* Digital nodes: d_ref d_vco d_q1 d_q2 d_div d_up d_dn d_pt d_p1 d_p2 d_fs d_en.
.include pfd_x.spice
.include div2_x.spice
.include divm_x.spice
.include oneshot_x.spice
.include dlf_phase_x.spice

vdd vdd 0 {vdd}
* reference: 125 MHz, 0..vdd, 50 ps edges (ref_rx's output)
vref ref 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
* preset: high from the start for tpre, then low
vpreset preset 0 pwl(0 {vdd} {tpre} {vdd} {tpre+100p} 0)
* vmid from bias_gen with its output resistance
vvmid vmid 0 {vpre}
rvmid vmid vpre {rvmid}

* analog to digital: threshold at the middle of each swing, 1 ps (adds up to a step of jitter)
aref [ref preset] [d_ref d_preset] adc_lv
.model adc_lv adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
avco [outp] [d_vco] adc_cml
.model adc_cml adc_bridge(in_low={2.5-0.175} in_high={2.5-0.175} rise_delay=1p fall_delay=1p)
aen d_preset d_en inv_top
.model inv_top d_inverter(rise_delay=20p fall_delay=20p)

* logic
xpfd d_ref d_div d_en d_up d_dn pfd_x tck={pfd_tck} trst={pfd_trst}
xd1 d_vco d_q1 div2_x tcq={div2_tcq}
xd2 d_q1 d_q2 div2_x tcq={div2_tcq}
xdm d_q2 d_div divm_x mdiv={mdiv} hc={hc} tcq={divm_tcq}
xos d_div d_fs oneshot_x tpi={tpi}
xph d_ref d_div d_up d_dn d_pt d_p1 d_p2 dlf_phase_x tff={ph_tff} ts={ph_ts} tpt={ph_tpt}
+ tgap1={ph_tgap1} tp1={ph_tp1} tgap2={ph_tgap2} tp2={ph_tp2} tclr={ph_tclr}

* digital to analog: 0..vdd, 30 ps edges
adac [d_up d_dn d_pt d_p1 d_p2 d_fs d_en] [up dn pt p1 p2 fs en] dac_lv
.model dac_lv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* analog blocks (Verilog-A)
ncp up dn vs vdd 0 cp_m
.model cp_m cp icp={icp} mis={cp_mis} ileak={cp_leak}
nfvc fs en vs vdd 0 fvc_m
.model fvc_m fvc ifvc={ifvc} tref={tref} tpi={tpi} serr={fvc_serr}
ndlf vs vctrl pt p1 p2 preset vpre vdd 0 dlf_m
.model dlf_m dlf cs={cs} ch={ch} cf={cf} cc={cc} ron={ron} rpre={rpre} ileak_s={ileak_s}
+ ileak_h={ileak_h}
nvco vctrl outp outn vco_x vco_y 0 vco_m
.model vco_m vco f0={f0} kv={kv} kv2={kv2} v0={v0}
.ic v(vco_x)=1 v(vco_y)=0
