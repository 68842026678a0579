Design review
=============

The plan was reviewed before any circuit (DR-1 to DR-10), again after the first transistor loop (R-1
to R-9 and the lesser items L-1 to L-5), once more after its revision (R-10 to R-14), after the
block repairs (R-15 to R-19 and the lesser items L-6 to L-12), and after the second repairs (R-20 to
R-22 and the lesser items L-13 to L-16). A second reading of the plan and the specification added
cases 1 to 4. Every finding came with a failing case, the plan was fixed for each, and no limit of
the specification was eased.

Each row gives the failing case, its severity, the fix, the test or run that covers it, and its
status. High severity means a binding row missed or a part that does not work, medium a margin
lost or a figure read wrongly, and low a gap in coverage or in the records. An own check is the
project's test command judging a bench against the project's own limits, and a row is a locked
row judged by ``signoff run signoff/coedra.toml``. The datasheet gives each figure with the run
that made it. Status is covered, covered at tt, or open with what it waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 24 22 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - Band span leaves no room for extraction. A drawn ring at 0.45 of its bare speed puts
       band 15 at ss_hot at 2.94 GHz at 0.8 vdd, so 3.5 GHz finds no band.
     - high
     - A 5-bit bank with a span of 3.8 at tt, and dividers rated to 1.25x the fastest band at vdd
       at each corner.
     - Tuning bench with rows band_2g0 to band_3g5 and band_overlap at three corners and both
       temperature ends, and the divider bench (own check, three corners).
     - Covered on the schematic. Open for the drawn ring, which waits for its layout.
   * - DR-2
     - A fixed trim per M cannot hold the bandwidth. At ss_hot, Icp 15% low, Cf 10% high and Kv
       10% low give 0.66x loop gain and 1.94 MHz, under the 2 MHz row.
     - high
     - Kv is measured on the chosen band during the search, and the pump code is set from a
       per-M loop-gain target.
     - Model bench at every corner (rows bw_n16 and bw_n28), and an RTL case with Kv at both ends.
     - Covered in the model: the trimmed loop's bandwidth is 2.98 to 3.54 MHz at N = 16 and 3.03
       to 3.71 MHz at N = 28, margin 62.0 to 63.8 degrees, at three corners (the sign-off run on a clean clone at commit d8c5ca9); the
       logic bench's cases kv_low and kv_high (Kv counts 6 and 56) clamp the trim at 31 and 0 and
       lock, and kv_fail (count 1) stops with Kv failed, in the logic bench of the sign-off run on a clean clone at commit d8c5ca9.
   * - DR-3
     - The FVC balance rests on a free-running one-shot. At ss_hot a one-shot 23 to 50% long
       gives 37 to 80 ps of offset, past the 100 ps row with the other terms.
     - high
     - A replica fired by the reference servoes the sink so that Isink tpi = ifvc Tref.
     - fvc bench (own check on balance_mhz_servo, three corners) and row static_phase_error.
     - Covered on the block: the fvc bench's own checks pass at three corners in CI at commit
       0fbc6e9. Open for the spe bench, not built.
   * - DR-4
     - Spur terms add coherently. Four terms at -50 dBc sum to -38 dBc, and the FVC sink on Ch
       alone gives -45.5 dBc at 3.5 GHz.
     - medium
     - Each term is budgeted as an amplitude of at most -57 dBc, and the FVC sources and sinks
       into vs.
     - Spur bench with each term's share (row ref_spur). The preset bench prints the filter's own
       ripple at fref (fund_uv).
     - Open: waits for the spur bench.
   * - DR-5
     - The lock detector samples the count at the locked edge, so windows read 63, 64 or 65 and
       lock drops about every 1 us.
     - high
     - The count is sampled on ref's falling edge through two flip-flops. Lock needs 64 +/- 1 for
       3 windows, and loss 2 bad windows.
     - RTL and model cases sweeping the divided edge across the sampling point, and a 200 ps step
       that must not drop lock.
     - Covered in RTL and the model: tb/lock_detect_tb.sv sweeps the divided edge across the
       sampling point (the project's tests); in the logic bench of the sign-off run on a clean clone at commit d8c5ca9 offset_sweep moves the static offset from -156
       to +156 ps and ref_step steps the reference by 200 ps, and lock holds through both.
   * - DR-6
     - Preset is not stiff. The pump and the FVC drag a weak vmid toward lock, so every nearby
       band reads about 64 and the band choice is random.
     - high
     - Pump and FVC are off while preset is on, vmid, vlo and vhi are buffered in bias_gen, and
       the model carries vmid's output resistance.
     - Preset bench (own check on preset_err_mv and preset_settle_ns, three corners), the pfd
       bench's en_hold_ok, and a model search from 0 V at every M.
     - Covered: each M from enable with the control node at 0 V searches, calibrates and locks
       in 12.0 to 12.7 us in the logic bench of the sign-off run on a clean clone at commit d8c5ca9, and the model bench's lock runs at M = 4..7 lock within 12.65,
       12.76 and 12.65 us at tt, ss_hot and ff_cold (the sign-off run on a clean clone at commit d8c5ca9).
   * - DR-7
     - A lost reference leaves lock set and the registers dead. The C code hangs and the FVC pulls
       the clock toward 1/(4 tpi).
     - high
     - A reference monitor on the divided clock, registers on the host clock, and a wall-clock
       time-out in the C code.
     - A model case that stops the reference, checked by the C code through the register shim.
     - Covered in the logic: ref_loss in the logic bench of the sign-off run on a clean clone at commit d8c5ca9 sets no reference and clears lock within 1 us of
       the stop, with BAND, TRIM, KV, COUNT readable and BAND_OVR writable on hclk. Open for the
       C code's wall-clock time-out through the register shim, not built (fault_dr7_ref_loss).
   * - DR-8
     - The band search never counts its end band. At ff_cold, M = 4, with the target in band 0,
       the result is never counted, and band 15 + 1 wraps to 0.
     - high
     - Count whichever of b and b+1 is not yet counted, clamped to the bank, and decide only on
       measured counts.
     - RTL, model and C cases with the target in the bottom band, the top band, below band 0 and
       above the top band.
     - Covered in RTL and the logic: tb/band_search_tb.sv at and past both ends, and in the logic bench of the sign-off run on a clean clone at commit d8c5ca9
       band_bottom and band_top lock on bands 0 and 31, below_band0 and above_band31 stop with no
       band fits (counts 73 and 56). The planted fault band_search_end fails logic_bench in the
       sign-off. Open for the C case, not built (fault_dr8_band_ends).
   * - DR-9
     - The model's filter phases had no source that matches dlf_phase. Phases p1 and p2 on
       alternate cycles double Req and give a 26% step-response difference against the 20% row.
     - high
     - dlf_phase is modelled as XSPICE digital, driven by ref, div, up and dn with its measured
       delays.
     - dr9_phases bench (own check at tt, edges within 100 ps) and dlf_phase bench (own check,
       three corners).
     - Covered at tt.
   * - DR-10
     - The mismatch bench alone overruns CI. Thirty samples at three corners of the closed loop
       take about 680 core-minutes.
     - medium
     - spe and spur are closed by a behavioural phase integrator, and every bench has a
       core-minute budget and prints its own time.
     - Every bench prints time_s, and CI prints them with the whole run's time.
     - Open: the CI time is listed in signoff/pending (ci_time). The budget now stands under R-13.
   * - R-1
     - The FVC servo floats while the loop is disabled. At release the sink is about 2 ifvc, an
       82 ps offset (97 ps at ff_cold) that takes 1.5 to 2.1 us to slew away.
     - high
     - A run input gates only the main source and sink, and the replica and its servo run from
       en. Benches hold the servo's nodes until release.
     - fvc bench (own checks on the recovery from each rail within 1024 ns, the bias wait, and
       after a trim step within 512 ns, three corners), and rows closed_loop_lock and lock_tt.
     - Covered on the block and in the settling runs. After the servo's repair (Cint 0.15 pF, CVR 1
       pF, no vsrv capacitor, amp tails doubled) the fvc bench recovers in 160 to 360 ns from vss,
       208 to 448 ns from vdd and 359 to 399 ns after a trim step over the three corners (the
       project's tests on a clean clone at commit 2d7b90b). lock_tt waits for the power bench to
       settle in CI (listed).
   * - R-2
     - Mismatch in the pump and the FVC breaks the static-phase budget. The pump's sink pair gives
       46 to 64 ps at 3 sigma against a 30 ps share.
     - high
     - Pump pairs of about three times the area, FVC sources and sinks of 8 to 16 times, and the
       FVC share raised to 10 ps. The pump's sink pair, which set most of its sigma, then went to
       16u/2u, four times the area of 8u/1u at the same W/L.
     - cp and fvc benches print the sigma of 30 seeded samples at tt, and row static_phase_error.
     - Covered at tt. The pump: 1.44 % (1 sigma, 30 seeds, mean -0.19 %) with its sink pair at
       16u/2u, against 2.59 % with 8u/1u; the sink pair carried most of the sigma (notes: cp
       mismatch). The FVC: 1.50 % (mean -0.38 %) with 6u/6u sources, 6u/8u sinks kept on between
       pulses, 2u/0.5u switches and long one-shot thresholds, against 6.36 % before (notes: fvc
       main-to-replica mismatch). Both from the project's tests on a clean clone at commit 2d7b90b.
       The spe bench is not built.
   * - R-3
     - The whole transistor loop cannot show lock within CI's time. At tt it started 0.83 ns off
       and still read 126 ps when the 82-minute run ended.
     - high
     - The specification's two runs at every corner, and the whole loop at tt. Each bench aligns
       the reference on its own deck and holds every slow node until release.
     - step (closed_loop_lock, closed_loop_settled, model_match), cycles (cycles_count,
       cycles_correction) and power (power, lock_tt, lock_tt_settled).
     - Covered by step and cycles at three corners: step lock offset 10.3 to 33.5 ps, drift
       -3.5 to -4.4 ps, error_pct 4.9 to 7.0; cycles count_error 0, pull 49.1 and 75.9 ps (tt), 71.1
       and 36.0 (ss_hot), 33.3 and 93.8 (ff_cold) (sign-off run on a clean clone at commit dea7446).
       Power in CI is bounded short of its settling (listed; R-18).
   * - R-4
     - The tuning path's noise takes most of the jitter budget. About 65 nV/sqrt(Hz) on vctrl
       gives 2.3 to 4.2 ps rms against the 6 ps row.
     - high
     - vco_ctl's tail comes from bias_gen through an RC filter, the tuning path is budgeted at
       30 Hz/sqrt(Hz), and Kv and the band step are revisited together.
     - A .noise bench of vco_ctl and the tune mirror at the 3.5 GHz band, and row jitter.
     - Covered: vco_ctl's tail comes from bias_gen's i_ctl through a 100 kohm and 32 pF filter, and the
       ring's tune mirror is 1:1. The vco_noise bench (own checks at three corners, 30 Hz/sqrt(Hz))
       read 17.8 to 23.3 Hz/sqrt(Hz) at 1, 10 and 50 MHz over the three corners (the project's tests
       on a clean clone at commit 07aa283). The Kv of about 0.2 GHz/V in the tuning bench came from the
       bench's 100 Mohm shunts across the filter's 10 Mohm (notes: vco_ctl tail leak); Kv is now 0.82
       to 0.96 GHz/V at 3.5 GHz. The jitter row waits for its bench.
   * - R-5
     - Band-bank plates float to about 2.1 V at power-up with a band bit set, beyond the 1.32 V
       thin-oxide limit, for milliseconds.
     - high
     - A DC path to vss on every plate that does not depend on the switch.
     - The tuning bench ramps vcc with band bits set and prints the largest voltage across any
       bank switch.
     - Covered on the schematic: each plate's nmos diode to vss is sized with its capacitor (0.15 to
       0.8 um), and through the tuning bench's 2 ns supply ramp the plates peak at 0.90 to 1.05 V and
       no bank device sees more than 1.26 V (python3 benches/tuning.py at tt, ss_hot and ff_cold at
       commit 57d15d1; bank_plate_max_v and bank_vmax_v, own checks at 1.32 V).
   * - R-6
     - outbuf was checked with 0.30 V a side, while the ring gives 0.19 V at 3.5 GHz. Its edges at
       ss_hot keep about 8 ps of margin.
     - medium
     - Drive it from the ring.
     - outbuf swing and edges in the tuning bench's oscillator and in the power bench's loop.
     - Covered: the tuning bench drives outbuf from the ring at the 3.5 GHz band. Behind its
       cascoded tail outbuf's loads are 150 ohm, for 318.8 to 354.4 mV a side and 20-80 % edges of
       at most 41.7 ps over tt and ss_hot at both temperature ends (sign-off run on a clean clone at
       commit 89aa3d6); the outbuf bench reads 333 to 342 mV with 30 to 42 ps edges at three corners
       (python3 benches/outbuf.py at commit 89aa3d6's outbuf). The power bench prints the locked
       loop's clock.
   * - R-7
     - The tuning bench and the loop disagree by 1.4 to 4.4% on the same band and voltage, about
       7% of the control range at tt.
     - medium
     - The tuning bench is biased from bias_gen and timed after the ring has settled, and the
       cause is found and written in a note.
     - The tuning bench's frequency at the lock point within 1% of the loop's at the same corner.
     - Cause found: the bank plates' history (plates left at 2.36 V by a vcc ramp ran the ring 3.4 %
       fast; notes: the loop's ring ran fast). The cycles bench prints the tuning bench's frequency
       at its own held band and voltage (own check within 1 %): +0.202 % at ff_cold (sign-off run on
       a clean clone at commit 89aa3d6), +0.26 % at tt at commit 07aa283. Open at ss_hot, where the
       cycles run stops before its held point (listed).
   * - R-8
     - The HBT limit is 1.6 V, not 1.7 V. bias_gen's stacked core puts about 1.61 V across one
       device at -40 C.
     - medium
     - The limit is corrected everywhere, and the stacked device gets a collector resistor or a
       higher-voltage device.
     - Bias and tuning benches print the largest Vce of every HBT at ff_cold and at -40 C.
     - Covered on the schematic. bias_gen: a collector resistor on Q3 and hv cascodes on Q2 and Q4
       (largest Vce 0.88 to 1.12 V enabled, 1.14 to 1.52 V through start-up, at most 0.20 V with en
       low; bias bench own checks). The ring: cascodes from one node at 0.68 vcc over every tail and
       tune mirror, that node now held by capacitors from vcc and to vss in its divider's ratio. The
       dividers and outbuf: cascodes from a divider inside each cell over the follower sinks and the
       buffer's tails, and rppd bleeds on the dividers' latch tails. Through the tuning bench's 20
       ns supply ramp the largest Vce is 1.18 to 1.46 V over the six runs, and running 1.18 to 1.28
       V (vce_ramp_max_v and vce_max_v, sign-off run on a clean clone at commit 2d7b90b); an
       operating point of the same circuit with en low at ff_cold put 0 of 93 npn above 1.6 V, 1.48
       V at most (by hand at commit 14dc410; notes: tuning ramp vce).
   * - R-9
     - Block benches drive their blocks with ideal edges, currents, phases and biases, so figures
       such as the filter's glitch may read better than in the loop.
     - medium
     - Each block is driven by its real predecessor, biased from bias_gen and loaded by its next
       stage.
     - The same benches, their figures read again.
     - Covered for pfd, dlf_phase, preset, cp, divider, outbuf and tuning: ref through ref_rx from
       50 ohm with 100 ps edges, div from the real divm behind cml2cmos, biases from bias_gen, the
       next stages as loads. The fvc bench now takes ref through ref_rx, ifvc from the pump's mirror
       with the trim step made by its trim bits, biases from bias_gen, and loads vs with the idle
       pump and the filter with its dlf_phase phases. Open (listed as real_stimuli_fvc_dlf): in its
       servo and balance runs div is a recorded period of divm's output behind cml2cmos, replayed by
       a source, since the chain costs three times the rest of the deck; the bench takes 685 to 714
       s a corner under CI's load (the project's tests on a clean clone at commit 2d7b90b).
   * - R-10
     - A slow filter on vco_ctl's tail is still charging at the band search. The tuning current
       is 12 to 30% short at the first count, so the search keeps a wrong band.
     - high
     - Any such filter is fast-charged through the bias wait, so the tuning current is within 1%
       at the first count.
     - vco_ctl's bench prints its start-up at ss_hot, and the model carries the same start-up.
     - Covered on the block: the filter's resistor is shorted through the bias wait, and the tune
       current is within 0.40 to 0.75 % of final at 1.09 us (vco_noise bench, ictl_settle_err_pct,
       own check within 1 %, the project's tests on a clean clone at commit 07aa283). The model
       carries the same start-up (start_d0, start_tau), and the model bench's lock runs start
       from it.
   * - R-11
     - The FVC's run pin was neither wired nor sequenced. A trim written just before release
       (code 16 to 10 at ff_cold) leaves a 77 ps offset that decays at the servo's rate.
     - high
     - run is a port of pll_core driven by the sequencer. Preset is held for 64 cycles after the
       trim, and run rises on a ref edge as preset falls.
     - fvc bench (own check on the recovery after a trim step, 512 ns), the step bench's variant
       with a trim step during preset (trim_release_offset_ps), and a logic case.
     - Covered by the fvc bench (359 to 399 ns after the trim step, the project's tests on a clean
       clone at commit 2d7b90b) and the step variant (trim_release_offset_ps at three corners). In
       the logic bench every case that locks checks that trim and vsel are held at least 64
       reference cycles before run rises as preset falls: 192 cycles, the preset wait and the
       servo's 64 (the sign-off run on a clean clone at commit d8c5ca9).
   * - R-12
     - The cycles runs would fail on their own start error. A start 0.08 to 0.12% off in
       frequency takes one run's pull below 10 ps.
     - medium
     - The cycles deck finds its own start on transistors until the held drift is at most 2 ps a
       cycle.
     - cycles bench, held_drift_ps beside pull_ps (row cycles_correction).
     - Covered at every corner: held drift within 2 ps a cycle before each release, pull at
       least 33.3 ps (sign-off run on a clean clone at commit dea7446).
   * - R-13
     - The CI budget did not close. The core-minute lines added to 365 against 360, and the
       settling runs cost 1.2 s a simulated ns.
     - medium
     - Whole-loop decks at a 15 ps step with a recorded 5 ps comparison as a make target, about
       300 core-minutes, and a hard cap of 60 minutes. The 30-minute aim is missed, and written
       down as such.
     - CI prints each bench's time and the whole run's.
     - Open: the 60-minute cap is missed, 63 minutes on a clean clone at commit dea7446 (ci_time
       in signoff/pending; R-18), and the 5 ps comparison has not been run (loop_5ps_comparison).
   * - R-14
     - The static-phase budget left out the plan's systematic limits. At ss_hot its lines summed
       to 92 ps of 100.
     - medium
     - Reset pulse at most 300 ps at ss_hot, systematic pump mismatch at most 1.5% and pfd width
       mismatch at most 5 ps, in one budget table of 62 ps.
     - pfd and cp benches print the pulse width and the mismatch at every corner, and row
       static_phase_error.
     - Covered on the blocks: up and dn pulses of at most 272.8 ps at ss_hot with a width mismatch
       of -1.4 ps, and the pump's systematic mismatch at most 0.99 % over vs = 0.2 to 0.8 vdd (pfd
       and cp benches in the project's tests on a clean clone at commit 2d7b90b; notes: pfd reset
       margin). The spe bench is not built.
   * - R-15
     - The ring's fixed tail bias carries bias_gen's noise unfiltered. Through the measured df/dI
       of both tails it is about 79 to 106 Hz/sqrt(Hz) at 1 MHz, some 2.6 to 3.6 ps on its own.
     - high
     - The tails' base line low-passed after RB (20 kohm and 40 pF, a pole near 200 kHz), with
       a matched resistor in QB's base for the base currents' drop, and a timed fast charge and
       hold from enable.
     - Noise bench, fnoise_ring_bias_hz at 1, 10 and 50 MHz: the base line's .noise times df/dv
       from the oscillator deck with the ring's bias stepped 1% each way (both tails), own check
       at most 30 Hz/sqrt(Hz) at three corners; the tails within 1% at the search's first count.
     - Covered on the block: 15.0, 9.1 and 20.3 Hz/sqrt(Hz) at 1 MHz at tt, ss_hot and ff_cold,
       at most 1.7 at 10 MHz, and the tails within 0.1% at the first count (noise bench by hand
       at commit ae39e81; notes: ring tail bias noise). The jitter bench is not built.
   * - R-16
     - CML and buffer tails stood near 2 V collector to emitter with en low: 11 of 87 npn above
       1.6 V at ff_cold.
     - high
     - Cascodes from an in-cell vcc divider over the dividers' follower tails and outbuf's tails,
       and bleeds on the latch tails (landed under R-8).
     - Tuning bench, an operating point with en low at each of its six runs (bands 0 and 31),
       every npn's Vce, own check vce_max_en_low_v at most 1.6 V.
     - Covered: at most 1.477 V (the dividers' latch tails, ff_cold, 105 C), no npn above 1.6 V in
       any run; the same check on the netlists before the cascodes gives 11 and 15 of 87 above,
       up to 2.167 V (python3 benches/tuning.py at commit 49247c1; notes: tuning en low Vce). The
       divider bench at ss_hot keeps every division (commit 49247c1).
   * - R-17
     - The pump's dummy-node buffer and gate buffer were never opened; a buffer at the edge of its
       margin rings at switch-on and puts its error into vs each cycle.
     - medium
     - Open each as the replica servo was opened and give it at least 45 degrees, with an output
       sized for the largest pump current. Landed: the dummy-node buffer with 40 uA tails, 1:6
       low-voltage-cascoded outputs and 14 pF (notes: cp dummy-node buffer). The gate amplifier is
       the servo's own, opened at its output with up on into the sampling cap (notes: cp servo
       margin).
     - cp bench, AC loop gains at vs = 0.2, 0.5, 0.8 vdd and codes 0, 16, 31 at three corners, and
       the charge a cycle's swing over 20 detector cycles, own check at most 1 fC.
     - Covered at each loop's crossing: dummy_pm_deg 61.4, 65.2 and 57.0, gate_pm_deg 65.3, 47.7
       and 46.9, servo_pm_deg 64.5, 61.1 and 66.5, charge_swing_fc 0.207, 0.237 and 0.180 fC at
       tt, ss_hot and ff_cold (python3 benches/cp.py at commit 8f162c8). Open in part: with up held
       on, the gate loop also has a slow real pole in the right half plane, the up source's current
       rising with vs on the sampling cap (0.3 to 0.9 us), so its 45 degrees hold at the crossing
       only. The 28 MHz ringing at 0fbc6e9 was the replica servo's limit cycle (notes: step pump
       static up).
   * - R-18
     - CI ran at twice its budget, 92 minutes on a clean clone and 114 at one landing, before ten
       benches exist.
     - high
     - Locked rows longest bench first, the own tests beside the sign-off, the loop's slow settling
       tail mended in the design, every bench against its line in architecture section 7.
     - .ci/run prints the whole time and each bench's.
     - Open: the budget is now in CPU-minutes, every ngspice run takes one of as many slots as
       there are cores, each bench prints its CPU time, and tools/ci_report.py prints each line
       beside the run's. On a clean clone at commit f20d1db .ci/run took 59.4 minutes, and the
       built benches 423.9 CPU-minutes against 265 for their lines (own block benches 175.8,
       cycles 93.6, step 65.8, power 47.6, tuning 41.0), so the whole specification does not yet
       fit its 480 (signoff/pending, ci_time). The power run now settles within CI (R-22).
   * - R-19
     - The three lock benches disagree on the static offset by up to 74 ps.
     - medium
     - Name the offset's terms, give the settling run divm's own divided edge, and carry the terms
       in the model and the static-phase budget.
     - step, power and cycles benches print their offsets beside the model's.
     - Open: the step bench drives div through divm's buf_16, splits its lock offset into
       detector, pump, FVC and rest terms, and its model carries the first three (tt 13.10 ps,
       rest 16.43 ps of unsettled tail and leakage; python3 benches/step.py at commit ebc6a2d;
       notes: loop static offset terms). The power and cycles benches do not print the terms yet.
   * - R-20
     - A short disable leaves both bias filters without their fast charge. The timers of vco_ring
       and vco_ctl fall through 0.3u/80u bleeds only, so after en low for 5 us at tt the ring's main
       tail was 43.6% low and the tune current 23.9% low at the search's first count.
     - high
     - bias_gen brings out enhb, its vcc-level not-en; an hv nmos 1u/0.45u across each timer
       capacitor (MTE in vco_ring, MRE in vco_ctl), gated by enhb, resets the timers while en is
       low. The bleeds stay.
     - vco_noise bench, start-up deck with en-low pulses of 2 us and 20 us after the first start;
       own checks on the tune current and both tails within 1% at the first count after each
       re-enable, at three corners.
     - Covered: worst -0.63% tune current (ff_cold) and +0.15% tails (ss_hot); the same deck with
       the reset devices removed gives -57.65% and -33.54% after 2 us (python3 benches/vco_noise.py
       at commits 75f9400 and e5b4c2a; notes: vco timer reenable).
   * - R-21
     - The pump's charge a cycle moves by 3 to 4 fC across the lock range (+2.23 to +2.90 fC at 0.2
       vdd against -0.05 to -1.12 fC at 0.5 vdd), 43 to 62 ps of static offset with no budget line.
     - high
     - Make-before-break drive of the steering gates (each dummy half turns off late through a
       weak first stage), since with vs near mid range neither half of either transmission gate
       conducted at the handover; the dummy-node buffer's cascodes on their own biases (vcb,
       vcq), which dropped out with the dummy node near either rail. Budget lines for the charge
       across the lock range and the buffer's random offset.
     - cp bench: pair_q_fc at 0.2, 0.5 and 0.8 vdd at three corners, own check pair_q_dev_fc at
       most 0.5 fC; pair_q_fc_per_mv and the buffer's random offset over the tt samples. The spe
       bench at 20, 50 and 80% of the control range.
     - Open in part: pair_q_dev_fc 0.420, 0.802 and 0.738 fC at tt, ss_hot and ff_cold (3.20 at tt
       before); every other cp check met; the buffer's random offset 2.29 mV sigma, 0.054 fC a mV,
       4.8 ps at 3 sigma (python3 benches/cp.py at commit eb39b28; notes: cp charge across vs;
       ss_hot and ff_cold listed). The mid-range charge is now +1.5 to +1.8 fC at every vs, a
       fixed term (signoff/pending, pump_offset_term_ss_hot). The spe bench is not built.
   * - R-22
     - The power run cannot settle within CI's bound with the filter as drawn: released 0.35 ns off
       lock, the tail at the 435 kHz zero still drifted 24 to 34 ps a 100 ns window 450 to 500 ns
       after the release, so power, lock_tt and lock_tt_settled were refused.
     - high
     - Cs = Ch = 2 pF and Cc 150 pF (zero at 280 kHz), chosen with model/loop_tf.py at N = 16 and
       28 over 0.8 to 1.25 times the trimmed gain (2.57 to 4.07 MHz, 59.3 to 63.8 degrees); the
       vpre buffer's tail 40 to 80 uA for the 156 pF preset load. Every loop bench runs the pump
       at the trim rule's code from Kv counted at vlo and vhi (benches/lib/trim.py). The power run
       goes to a fixed 600 ns bound, its rows judge the last 200 ns, and it stops earlier once two
       checks in a row are within 3 ps.
     - Rows power, lock_tt and lock_tt_settled at tt; step, cycles and band rows at every corner;
       model_match re-run with the new filter; preset bench (own checks) at three corners.
     - Covered: in the sign-off run on a clean clone at commit f20d1db, power 24.45 mW, lock_tt
       -38.2 ps and lock_tt_settled -1.3 ps at tt (stopped 450 ns after the release); step lock
       offset 14.88 to 20.95 ps, drift -4.35 to -4.99 ps, error 3.7 to 7.9 % at three corners;
       cycles count 0, pull 61.1 to 148.2 ps; band rows at six runs; preset at ss_hot 902.1 ns
       (notes: loop settling tail).
   * - L-1
     - Published step and power figures came from a bench version that no longer exists.
     - medium
     - Every run records its commit. The datasheet refuses a run at an unknown or modified commit,
       or one whose bench has changed since.
     - The datasheet tool's tests with stale, modified and garbled runs (tests/test_tools.py,
       run by the project's test command in CI).
     - Covered.
   * - L-2
     - The ngspice log scan was case-sensitive, and a run that stopped early was read silently.
     - medium
     - The scan ignores case, and a bench checks that its data reach the stop time.
     - The project's tests feed the scan ngspice's error lines in both cases and a clean log, and
       feed the stop-time check data 1 ns short. The fvc, step, cycles and power benches check
       their stop time.
     - Open for the other block benches, which move into plain decks with the block repairs.
   * - L-3
     - The divider bench runs only M = 4 and 7, and not at the temperature end where the ring is
       fastest.
     - low
     - Every M, at both temperature ends.
     - Divider bench (own check, three corners).
     - Covered: M = 4 to 7 on band 31 at vctrl = vdd at both temperature ends of each corner; at
       ff_cold and 105 C the chain now starts from divm's nodes as solved with a 10 Mohm shunt (notes:
       div chain on the fastest band), and divides at every M there (the project's tests on a clean
       clone at commit 07aa283).
   * - L-4
     - The loop margin of the pump's replica servo is not measured.
     - low
     - Measure it.
     - cp bench.
     - Covered: 60.8 to 65.3 degrees over vs = 0.2, 0.5, 0.8 vdd and codes 0, 16, 31 after a Miller
       capacitor with a zero resistor replaced the shunt capacitor (it was negative before; cp bench
       own check at 45 degrees).
   * - L-5
     - Documents and notes named people or the work's process.
     - low
     - The wording is corrected.
     - None. Style has no check.
     - Closed, with no check.
   * - L-6
     - The FVC servo's wait is tested for a trim step only, while the vsel change after Kv
       calibration steps vs by 0.2 V.
     - medium
     - A vsel step case in the fvc bench, its recovery within the sequencer's wait.
     - fvc bench, recovery after a 0.2 V step on vs at three corners.
     - Open at tt and ss_hot: recover_vsel_ns 630.8 and 846.8 ns against the 512 ns wait, since vs
       itself settles on the vpre buffer charging the filter (510.8 and 742.8 ns); 454.8 ns at
       ff_cold (python3 benches/fvc.py at commit 43de26b; listed in signoff/pending).
   * - L-7
     - The model's FVC holds its sink fixed, so the model lacks the servo's coupling to vs.
     - low
     - Show the coupling's size in the model bench, or carry it in the model.
     - Model bench.
     - Open: waits for the model bench.
   * - L-8
     - The pump's random mismatch is sampled at mid control only.
     - low
     - Sample it at vs = 0.2 and 0.8 vdd too.
     - cp bench, 30 seeded samples at each of the three control voltages at tt.
     - Covered at tt: 1.41 to 1.44 % at vs = 0.2, 0.5 and 0.8 vdd against 2 % (python3
       benches/cp.py at commit 8f162c8).
   * - L-9
     - At ss, -40 C and 2.375 V the tune mirror's QV keeps only 0.15 to 0.25 V at the top tune
       currents, so Kv compresses above 0.8 vdd.
     - low
     - Check the mirror's headroom at the top of the control range against the band plan.
     - Tuning bench at ss_hot, -40 C.
     - Open: not yet looked at (signoff/pending, tune_mirror_headroom).
   * - L-10
     - bias_gen's level shifter has no defined state with vcc up and vdd down.
     - low
     - The datasheet states the supply order: vdd up before or with vcc, en low until both are up.
     - None: a stated condition of use.
     - Closed by the datasheet's supply order.
   * - L-11
     - cml2cmos couples vcc-level swings into thin gates through 100 fF, unchecked on a fast vcc
       ramp.
     - low
     - Check the thin gates through a fast vcc ramp.
     - A ramp case with cml2cmos in the tuning or divider bench.
     - Open: not yet built (signoff/pending, cml2cmos_vcc_ramp).
   * - L-12
     - The band rows report the best band, not the band that the search rule picks.
     - low
     - Print the search rule's band and its control voltage beside the best band's.
     - Tuning bench (search_band_*, search_vc_*_pct).
     - Covered: printed at each of the six runs (commit 49247c1); no check is attached, since the
       rows judge the best band and Case 1 judges the search rule's band over temperature.
   * - L-13
     - The benches' 100 Mohm node shunts lift the ring's filtered base line by 7 to 9 mV, 3 to 4%
       of tail current and 0.9 points of Case 1's drift.
     - low
     - 1 Tohm in the decks that hold the ring, as the preset leak deck has.
     - Tuning bench at ss_hot and -40 C (Case 1's drift check), noise bench at three corners.
     - Open in part: the tuning and noise decks run at 1 Tohm, and Case 1 reads 85.19 % against
       84.08 % (python3 benches/tuning.py --corner ss_hot --temp -40 at commit e5b4c2a). The
       whole-loop and step fit decks keep 100 Mohm, since their operating point fails from 1 Gohm
       up (signoff/pending, rshunt_loop_decks; notes: ring decks node shunts).
   * - L-14
     - The offset-terms note drops the switch-injection and dlf_phase lines of the static-phase
       budget as netting to zero, while they act through the pump's dependence on vs.
     - low
     - Both lines stay in the budget as measured lines.
     - The spe bench at lock points of 20, 50 and 80% of the control range.
     - Open: the lines stand in the datasheet's static-phase budget; the spe bench is not built.
   * - L-15
     - The FVC's sinks are characterised at mid control only, while MNK1 is saturated only down to
       0.4 V and lock spans 0.23 V at ss_hot.
     - medium
     - Sample the main-to-replica mismatch at vs = 0.2 and 0.8 vdd as well.
     - fvc_mismatch bench, the same 30 seeds at each of the three control voltages at tt, own
       checks as at mid range.
     - Open: 1.466 % at mid range, 1.431 % at 0.8 vdd and 2.592 % at 0.2 vdd against 2 %, where
       MNK works in triode behind MNW (python3 benches/fvc_mismatch.py --corner tt at commit
       0926d67; listed in signoff/pending).
   * - L-16
     - The FVC servo is the one inner loop with no margin figure, and it rang at ss_hot before.
     - medium
     - Open its loop gain at three corners, as the pump's inner loops are opened.
     - fvc bench: loop gain opened at MPC's gate (benches/fvc_servo.sp), averaged over the sink's
       duty with the half-period delay of a sampled integrator, at vs = 0.2, 0.5 and 0.8 vdd;
       own check at least 45 degrees.
     - Covered: worst 64.3, 60.9 and 65.0 degrees at tt, ss_hot and ff_cold, crossings near 2 MHz
       (python3 benches/fvc.py at commits 28864ca and baeb1ef; notes: fvc servo margin). vs held
       by a source, not by the filter's capacitors.
   * - Case 1
     - A band chosen at one temperature must hold lock at the other. The search's residue plus
       the drift over -40 to 105 C can take the control voltage out of its range.
     - high
     - The drift over temperature plus the search's residue must fit inside one band's 0.2 to
       0.8 vdd span.
     - Tuning bench, with the band chosen by the search rule at one temperature end simulated at
       the other (drift_vc_*_pct, own check 20 to 80%).
     - Open at ss_hot: the 3.5 GHz band chosen at -40 C needs 83.2 % of the control range at 105 C
       since the tuning path's repair cut Kv to 0.82 to 1.02 GHz/V (sign-off run on a clean clone at
       commit 2d7b90b; listed). The other corners and rates stay within 31 to 77 %.
   * - Case 2
     - A restart must not count bands before the preset buffer has settled. From a control node
       leaked to 0 V the first counts read low, and the loop can lock near 16% of vdd.
     - high
     - Every restart, and each change of vsel, passes through a preset wait as long as the
       buffer's settling, as the logic's plan says.
     - Preset bench, with the settling from 0 V and for a 0.4 V step (preset_settle_ns,
       step_settle_ns), and a sequencer case.
     - Covered: restart in the logic bench of the sign-off run on a clean clone at commit d8c5ca9 counts its first trial band 130 reference cycles after preset
       rises (wait 128), with vctrl at vmid, and locks again on the same band in 12.51 us.
   * - Case 3
     - Without a reference, an enable reports nothing and a disable switches nothing off. The
       sequencer runs on ref, so a disable written after ref stops leaves the ring and buffer
       running at about 32 mW.
     - high
     - Enable low forces the analog enables off asynchronously, and an enable that ref activity
       does not answer within a fixed count of hclk sets no reference (architecture, section 5).
     - Logic bench cases: a disable with ref stopped, and an enable with no ref.
     - Covered: in the logic bench of the sign-off run on a clean clone at commit d8c5ca9 disable_noref drops en and run and raises preset 39 ns after the disable
       with ref stopped, and enable_noref sets no reference 259 hclk cycles after the enable, with
       en never high.
   * - Case 4
     - The lock flag outlives a write of M. The host writes M and polls lock, and the old lock
       reads 1 until the detector's bad windows, a microsecond or more later.
     - medium
     - The host-visible lock is cleared on hclk in the cycle of a write of M, enable or restart,
       and held clear until the sequencer acknowledges; lock_detect is held in reset outside
       acquire and locked (architecture, section 5).
     - A logic bench case that polls lock right after a write of M.
     - Covered: lock_poll in the logic bench of the sign-off run on a clean clone at commit d8c5ca9 reads lock clear at the first read after a write of M = 6, and
       lock at M = 6 12.0 us after the write.
   * - Ref return
     - Lock read 1 just after the reference returned, from a stale snapshot.
     - medium
     - After no reference, lock stays clear until a snapshot shows no lock.
     - Logic bench case ref_return.
     - Covered: sign-off run at commit 8d41ed3.
