* Coedra behavioural model: loop parameters (architecture, section 3), tt, M = 7.
* Starting figures from hand analysis, to be replaced by the blocks' measured ones as they land.
.param vdd=1.2
.param fref=125e6  tref={1/fref}
.param mdiv=7  hc=3  n={4*mdiv}
* pump: 10 uA + 4 uA x trim, code 16
.param icp=75e-6  cp_mis=0  cp_leak=0
* FVC: source icp/50, one-shot tpi, servo residue serr
.param ifvc={icp/50}  tpi=2n  fvc_serr=0
* filter (architecture, section 2)
.param cs=2p  ch=2p  cf=2.1p  cc=150p  ron=300  rpre=300  ileak_s=0  ileak_h=0
* vmid from bias_gen, with its output resistance (DR-6: under 0.63 kohm)
.param vpre={vdd/2}  rvmid=200
* oscillator: the 3.5 GHz band, Kv = 0.33 f per volt around its centre at 0.6 V
.param f0=3.5e9  kv={0.33*f0}  kv2=0  v0=0.6
* logic delays (s): detector, dividers, one-shot, dlf_phase (DR-9: from the transistor cell)
* detector fitted at tt to the transistor pfd (20 fF a side): up, dn rise 188 ps after their
* inputs and fall 527 ps after the later one (tck + trst + tck)
.param pfd_tck=188p  pfd_trst=151p
.param div2_tcq=15p  divm_tcq=60p
* dlf_phase, set at tt from the transistor cell's measured edges (benches/dlf_phase.py, phases.csv,
* through model/fit_phases.py): after up and dn fall, pt 0.36..1.47 ns, p1 1.73..3.18 ns,
* p2 3.44..4.90 ns (0.89..5.43 ns after ref in lock)
.param ph_tff=150p ph_ts=167p ph_tpt=1111p ph_tgap1=260p ph_tp1=1448p ph_tgap2=261p ph_tp2=1462p
+ ph_tclr=100p
* start: preset held for tpre, then released (pump and FVC enabled)
.param tpre=50n
