# Coedra: specification

Locked. The project keeps an equal copy at docs/specification.md. Its check is the locked limits
files signoff/coedra.limits.toml and signoff/vco_ring.limits.toml, which `signoff run` applies to the
project's configurations. Section 1 is the requirement, whole and as it was written; section 2 says
how each row is measured.

## 1. Requirement

Coedra is a clock-multiplying PLL for the PHY of a wide stacked-memory (HBM-class) interface on IHP SG13G2. From a 125 MHz reference it makes one differential clock at 2.0, 2.5, 3.0 or 3.5 GHz, which the PHY's phase generators use at each of four data rates.

What sets the loop apart is a discrete-time loop filter inside an inner frequency-to-voltage feedback loop. While the filter's switches are open, the pump charges a sampling capacitor. In the switched phase after the pulses, that charge passes to a holding capacitor backed by a quasi-holding compensation capacitor. Every divided cycle, a frequency-to-voltage converter sinks a fixed-width pulse current against a source set to 1/50 of the pump current, which steadies the oscillator's control voltage.

The reference arrives through a 50 ohm source with 100 ps edges. Supplies are 1.2 V for MOS and 2.5 V for HBT circuits, each 5% either way, over -40 to 105 C. A register write sets M from 4 to 7, and the output is 4M times 125 MHz. Two HBT CML divide-by-2 stages feed a CML-to-CMOS converter, which drives a TSPC programmable divide-by-M, so N runs from 16 to 28.

The blocks are:
- a TSPC phase-frequency detector;
- a pump whose complementary switches hold the source drains at the output voltage;
- the discrete-time filter, with cap_cmim and MOS switches;
- the frequency-to-voltage converter;
- a differential HBT ring with a switched-capacitor band bank;
- the dividers;
- an rppd bias generator;
- an HBT CML output buffer.

Leaf cells are xschem schematics, and the levels above them are SPICE. The closed loop runs on transistors at every corner, starting near lock.

The oscillator ring is then drawn in Magic, checked, extracted and put back into the loop.

The SystemVerilog logic holds a small register block, a start-up sequencer, and a lock and loss-of-lock detector. It also holds a band search that compares divided-clock edges with 64 reference cycles, and a pump-current trim per M that keeps the bandwidth steady.

The model is a behavioural loop in ngspice. It has a Verilog-A oscillator and a Verilog-A filter whose switches are conductances driven by the logic's phases, all built with OpenVAF. XSPICE and Verilator through d_cosim carry the logic. A short numpy and scipy noise budget goes with it, and its measurement code is tested on known signals.

Binding rows, at every corner unless stated:
- 2.0, 2.5, 3.0 and 3.5 GHz are each reached by a band whose control voltage stays inside the middle 60% of its range, with 15% overlap between adjacent bands (transistor benches, extracted oscillator).
- Closed-loop bandwidth is 2 to 5 MHz, with phase margin of at least 45 degrees, at N = 16 and N = 28, after trim (model).
- Lock comes within 15 us of enable, band search included (model).
- Reference spur is at most -35 dBc (pump and filter bench with the oscillator's simulated gain).
- Static phase error is at most 100 ps, untrimmed (detector, pump, filter and converter bench with mismatch).
- Integrated jitter from 10 kHz to 50 MHz is at most 6 ps rms at 3.5 GHz. This is an estimate from .noise and impulse-sensitivity data.
- Power is at most 40 mW at 3.5 GHz, typical corner (transistors).
- The model is within 20% of transistors on the response to a phase step.

Stretch rows: jitter at most 4 ps rms, and spur at most -45 dBc.

C bring-up code, built with gcc, writes M, runs the band search, waits for lock and reports failure. It runs against the model through a register shim, including a case where no band fits. The datasheet states each figure's source.

A fractional mode for finer rate steps would come later.

Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/.

CI must run this check on every landing: build everything from source, then `signoff run`, whole, on each configuration in signoff/; the command is installed and tested (read `signoff help`). It runs the project's benches at typical, slow and fast corners of process, supply and temperature, with a short fixed-seed mismatch run where matching matters, and holds each figure to the specification. For a drawn block (kind analog) it also requires zero DRC errors and an LVS match, and simulates the extracted netlist; what stays schematic is judged in a configuration of kind models. The closed loop, with every analog block as transistors and whatever logic acts during the run, reaches and holds lock in ngspice at each of those corners; it starts from preset codes and voltages with a phase error, and runs until that has settled. Where that would take over 30 minutes a corner, two runs serve in its place: the settling run with behavioural oscillator and dividers, fitted to their benches at that corner, and ten reference cycles on transistors alone, started in lock, which show the right count and a correction of the right sign; each figure names its run. Cold start, calibration and long runs use the model. The model takes its parameters from block simulations that CI makes at the same corner, and is compared with the transistors on the loop's response to a phase or frequency step. The logic has a self-checking bench that closes its loops around the model, with a case where calibration can't succeed, passes a reset test in Icarus that fails on any unknown output, and goes through the kit's stock OpenROAD flow by one short script: routed with no violation, and no negative slack at slow and fast corners with a 5% derate. Four [[fault]] entries, each a slip that a designer could make, come with the parts that they test: two in circuits (one must move a row of the model), one in the logic, and one in the layout where there is one. CI aims at 30 minutes; longer sweeps are make targets whose results are recorded, failures too.

The lead puts the corners, every row of this brief, and rows for lock on transistors (one at typical alone, one at every corner), the model's agreement and the logic's bench and slack into shared/lock/signoff/NAME.limits.toml, which the project copies and includes. No limit is ever revised. A binding row or a part not yet done stands in signoff/pending, and no release is cut while one does, except a row that analysis and three recorded attempts show out of reach, which stays printed as unmet with its best figure. A row once met fails CI when missed; a stretch row is printed and gates nothing. Every figure says whether it comes from the model, the schematic or an extracted layout. ngspice has no periodic noise analysis and its devices are silent in transient: random jitter and phase noise are estimates from simulated sensitivities and device noise, and say so; the jitter of a noiseless run is never given as random jitter. No ideal source, switch, delay or amplifier stands in or between the IP's analog blocks, resistors and capacitors are the kit's where it has them, and schematics are simulated with junction areas and estimated wire loads. Benches feed clocks and data through a real source impedance with real edges, load each block with its next stage, and reach both ends of the temperature range. The technique that sets this design apart is in the first loop that lands.

The project writes no runner, parser, judge or test for what the command checks. A measurement that it does write is product code, with short tests: a signal with a known answer, tight enough to catch a factor of 2 or a swapped edge or sign; unequal values in both orders wherever it picks a worst; and a missing or garbled input, which must fail. A check that can't run fails. A planted bug is a patch applied to a copy, whose first lines say that it is a deliberate test bug, and a design is never made weaker so that a fault gets caught. A test case that fails stays in, as a listed miss. Name no process or kit that isn't on this machine. The project stands alone: CI passes in a clone with nothing beside it, and no file mentions a lead, a brief or an issue. Never commit a reference document or an outside data set: cite it, and type in the few figures that a test needs. Reports, comments and docs say what was run and what wasn't, and never that a person did what was done here.

Before the corners count as closed, run each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow (slow and cold; fast and hot at low supply; passives against transistors). Where a block stops working or misses a row there, mend it and keep that case as a row, or list it.

Put no m= on a subcircuit of your own, since ngspice can silently drop it; repeat the instance instead.

Design review. Before any design work the plan is reviewed by reviewers who had no part in it and get only the requirements and the plan. Their job is to break it: they work concrete cases through it step by step (headroom, range, stability and start-up at the worst corner, with real loads and parasitics; the logic's sequences; the CPU time of the longest run), recompute its budgets, and report only faults that they can show, each with its failing case. The plan is then fixed. doc/design_review.rst keeps the result as a short table: the failing case, its severity, the fix or the reason for none, and the test or run that covers it. It names no people or meetings. Later work that changes the architecture gets the same review.

Style. The code and documents should read as if a chip team had written them for its members. That is far looser than this brief or the plan. Reuse their facts and identifiers, and phrase things afresh. Much of the code can go without comments. Roughly three quarters of the comments are bare labels, two to five words long and without a period, naming the step or group below. Explain only what an experienced engineer would not expect, such as a hazard, a workaround, a timing exception or an unusual value, and do it in a plain sentence or two that gives the action and then the reason. Routine lines need no defence, and a comment should not refer the reader to this brief, the plan or the spec. A file does not begin by summarizing its ports, timing, options, steps or tests. New names use whole words (loop indices, symbols and standard abbreviations are fine), and steps are separated by blank lines. Documents are brief, in complete and natural sentences, with the usual headings. They begin with the design, not with an outline of what follows, and cover normal operation ahead of special cases. Ports, registers and results go in tables. Any number or rule that verification needs is given, once, and common knowledge in the field is omitted. Avoid stringing facts along with dashes, colons or semicolons. A colon may introduce a list, and an example, unit or signal name may go in parentheses. Write ordinary engineering English, in which the passive voice is normal, as are "must", "can", "will", "note that", "because" and "to avoid". Choose the customary term (testbench, PDK, asserted, is placed, contains). Use possessives, "never", "every", "own", "exactly" and the pattern "X, so Y" sparingly. Make up no author, company, date, review or experiment, and put in no deliberate typo, dead code or fake TODO. Requirements of the project or of a file format come first, for example naming conventions, written reasons, citations, caveats, a shebang or the title line of a SPICE deck. Style is not checked in CI. In this team a complex RTL module begins with its purpose and operation in two to four plain sentences, and any other file with a short line at most. Explanations are informal and use "we". The documents explain the design as to a new colleague and give examples where useful.

Out of scope: software or FPGA PLLs; grid, motor and carrier-tracking loops; board-level or discrete circuits; other foundries' processes; commercial EDA tools; a simulator or framework as the product; committed GDS, waveforms or extraction files; web pages and servers.

Only what lands in the project serves us. Project files cite a document by title and section, never by file name or number, and name a limit as the specification's; a check that is skipped, waived or unmet is always written down plainly. Copy the reference documents into shared/ by command, under readable names, with a one-page index; retype or summarise none of them. Where a package named here is not served, use the nearest one that is, and say so in the README. Everything in the project is in English (code, comments, names, docs and commit messages), whatever the language of the reference documents; cite a foreign title in translation. Circuits are SPICE or xschem and logic is SystemVerilog, whatever the language of the model and scripts.

Preferred language: Python.

## 2. How each binding row is measured

Corners: tt (typical, 1.2 V and 2.5 V, 27 C); ss_hot (slow MOS, slow HBT, high resistance and
capacitance, 1.14 V and 2.375 V, 105 C); ff_cold (fast, low passives, 1.26 V and 2.625 V, -40 C).
The band rows also run both temperature ends at each process corner. The control range is 0 V to
vdd; its middle 60% is 0.2 vdd to 0.8 vdd.

| Row (limits file) | Bench figure | Limit | What is measured |
|---|---|---|---|
| band_2g0, band_2g5, band_3g0, band_3g5 | tuning.vc_*_pct | 20 to 80 % | control voltage, as % of 0..vdd, at which the nearest band reaches the rate; transistor VCO, extracted ring once drawn |
| band_overlap | tuning.overlap_pct | at least 15 % | for each adjacent pair, the span both cover inside the middle 60%, as % of the narrower span |
| bw_n16, bw_n28 | model.bw_n*_mhz | 2 to 5 MHz | closed-loop -3 dB bandwidth, output phase over N times reference phase, trimmed pump |
| pm_n16, pm_n28 | model.pm_n*_deg | at least 45 deg | open-loop phase margin, trimmed pump |
| lock_time | model.lock_us (each M) | at most 15 us | enable to the later of the lock flag and the offset settling within 50 ps of final |
| ref_spur | spur.ref_dbc (each M) | at most -35 dBc | reference sideband from the transistor detector, pump, filter and converter in a loop closed by a behavioural oscillator with the simulated transistor gain |
| static_phase_error | spe.offset_ps | -100 to 100 ps | mean ref-to-divider edge offset at the detector inputs, untrimmed; mean and 3 sigma of 30 mismatch samples at each corner |
| jitter | jitter.rms_ps | at most 6 ps | 3.5 GHz output, 10 kHz to 50 MHz, from .noise and ISF data through the loop's transfer functions |
| power | power.total_mw | at most 40 mW | both supplies, whole transistor loop locked at 3.5 GHz, tt |
| closed_loop_lock | step.lock_offset_ps | -100 to 100 ps | settling run at N = 28: transistor ref_rx, pfd, dlf_phase, cp, fvc, dlf, bias_gen with the oscillator and dividers behavioural, fitted at the corner; from preset with at least 0.5 ns of phase error; mean edge offset over the last 200 ns before the step |
| closed_loop_settled | step.drift_ps | -10 to 10 ps | the same run: mean offset over its last 100 ns less that over the 100 ns before |
| model_match | step.error_pct | at most 20 % | largest model-minus-settling-run difference in the divider edge offset after a 200 ps reference step, as % of the step |
| cycles_count | cycles.count_error | exactly 0 | whole transistor loop started in lock with a +150 ps and a -150 ps reference offset, ten reference cycles each: ring cycles counted per divided cycle less N, summed as magnitudes |
| cycles_correction | cycles.pull_ps | at least 10 ps | the same runs: the offset's magnitude at the first divided edge less that at the tenth, one value a run |
| lock_tt | power.lock_offset_ps | -100 to 100 ps | whole transistor loop at tt from preset with at least 0.3 ns of phase error, settled: mean edge offset over the last 200 ns |
| lock_tt_settled | power.drift_ps | -10 to 10 ps | the same run's drift, as for the settling run |
| logic_bench, logic_cases | logic.failures, logic.cases | 0 failures, at least 10 cases | the logic by Verilator in the behavioural loop through d_cosim, one case a run |
| logic_reset | reset.unknown_outputs | 0 | Icarus, every output bit of the logic's top after reset |
| logic_routed, logic_antenna | flow.drc_violations, flow.antenna_violations | 0 | the logic through the kit's stock OpenROAD flow, routed |
| logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast | flow.*_slack_*_ns | at least 0 ns | setup and hold slack at the slow and the fast corner after routing, with a 5% derate |

Stretch rows: ref_spur_stretch (-45 dBc) and jitter_stretch (4 ps), printed and not gating. Once the
ring is drawn, its own configuration (kind analog, signoff/vco_ring.limits.toml) adds DRC, LVS and
the extraction, with one row: ring_3g5 (ring.vc_3g5_pct, 20 to 80 %) on the extracted ring.
