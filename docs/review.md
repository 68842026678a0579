# Design-review findings: the test or run that covers each, and its status

The findings are those of the design review of the architecture (findings DR-1 to DR-10). "Own
check" means the project's test command (`make test`, tests/run_tests.py with its limits in
tests/cases/block_checks.toml) judges the bench at the corners named; "row" means `signoff run
signoff/coedra.toml` judges a locked row. Figures are in the datasheet with the runs that made them.

| Finding | Test or run that covers it | Status |
|---|---|---|
| DR-1 Band span leaves no room for extraction | tuning bench (rows band_2g0..band_3g5, band_overlap) at tt, ss_hot, ff_cold, each at -40 and 105 C, on the wire-loaded schematic; it prints each band row's margin (`margin_*_pct`), `fmax_ghz` and `fmin_ghz`. Divider bench (own check, three corners): the chain cml_div2, cml_div2, cml2cmos, divm divides at 1.25x the fastest band at vctrl = vdd, which the bench measures itself, and at 1.5 GHz | covered on the schematic; re-run on the extracted ring when it is drawn (later issue) |
| DR-2 A fixed trim per M cannot hold bandwidth over corners | model bench at every corner printing Kv measured, code chosen and bandwidth at N = 16 and 28; an RTL case with Kv at both ends | waits for the logic (kv_cal, icp_trim) and the model bench: on signoff/pending |
| DR-3 The FVC balance rests on a free-running one-shot | fvc bench (own check, three corners): balance frequency with the servo (`balance_mhz_servo`, within the 5 ps share of the static-phase budget) and with the servo held (`balance_mhz_open`, printed for the record) | covered; the spe bench with mismatch waits (signoff/pending) |
| DR-4 Spur terms add coherently; the FVC ripple on Ch | the FVC sources and sinks into vs (fvc, pll_core); the step bench prints the reference sideband estimated from the transistor loop's vctrl ripple and the tuning bench's Kv (`sideband_est_dbc`, not a row yet; -43.1 dBc at tt in the first sign-off run, with the loop not yet settled); the preset bench prints the filter's own ripple at fref (`fund_uv`) | estimate printed; the spur bench with each term's share waits (signoff/pending) |
| DR-5 The lock detector samples the count at the locked edge | RTL and model cases sweeping the divided-edge offset across the sampling point; a 200 ps step that must not drop lock | waits for the logic (lock_detect): on signoff/pending |
| DR-6 Preset is not stiff, and pump and FVC fight it | preset bench (own check, three corners): bias_gen's buffer takes the dlf's 104 pF from 0 V to within 5 mV of vmid in 1 us (`preset_err_mv`, `preset_settle_ns`) and settles a vlo to vhi step (`step_settle_ns`); pfd bench: en low holds up and dn off (`en_hold_ok`); pll_core gates the detector and the FVC with en and not preset | covered on the blocks; the model search from 0 V at every M waits for the model bench |
| DR-7 A lost reference leaves "locked" set and the registers dead | model case that stops ref, checked by the C bring-up code through the shim | waits for the logic, model and C code: on signoff/pending |
| DR-8 The band search never counts its end band | tests/cases for the RTL, the model and the C code with the target in the bottom band, the top band, below band 0 and above the top band | waits for the logic (band_search): on signoff/pending |
| DR-9 The model's filter phases had no source that matches dlf_phase | dlf_phase bench (own check, three corners: order, non-overlap, pt never while up or dn, end within the cycle); dr9_phases bench (own check, tt): the model's XSPICE dlf_phase and the transistor cell driven alike, edges within 100 ps | covered at tt |
| DR-10 The mismatch bench alone overruns CI | every bench prints its own `time_s`; CI prints them (tools/ci_report.py and the test runner's `time` lines); whole run within 75 minutes on 8 cores | bench times printed; the 75-minute whole run is not met: the whole-loop benches alone ran over an hour each in the first sign-off run (notes: loop runtime), so this stays open; the spe bench's behavioural closure waits with that bench |

Cases of the second review of the plan (a person's reading, entered in doc/design_review.rst):

| Case | Test or run that covers it | Status |
|---|---|---|
| 1 A band chosen at one temperature must hold lock at the other | tuning bench: band chosen by the search rule at its temperature, the same band simulated at the other end, `drift_vc_*_pct` (own check: 20..80 %) | covered on the schematic |
| 2 A restart must not count bands before the preset buffer settles | rule in "Coedra logic: the plan it is to be built to" (restart through the preset wait); preset bench prints the buffer's settling from 0 V and for a 0.4 V step | the sequencer waits for the logic: on signoff/pending |
