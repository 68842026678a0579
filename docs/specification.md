# Coedra: specification

Locked. The project keeps an equal copy at docs/specification.md. Its check is the locked limits
file signoff/coedra.limits.toml, which `signoff run signoff/coedra.toml` applies. Section 1 is the
requirement as it was written; section 2 says how each binding row is measured.

## 1. Requirement

Coedra is a clock-multiplying PLL for the PHY of a wide stacked-memory (HBM-class) interface on IHP
SG13G2. From a 125 MHz reference it makes one differential clock at 2.0, 2.5, 3.0 or 3.5 GHz, which
the PHY's phase generators use at each of four data rates.

What sets the loop apart is a discrete-time loop filter inside an inner frequency-to-voltage feedback
loop. While the filter's switches are open, the pump charges a sampling capacitor. In the switched
phase after the pulses, that charge passes to a holding capacitor backed by a quasi-holding
compensation capacitor. Every divided cycle, a frequency-to-voltage converter sinks a fixed-width
pulse current against a source set to 1/50 of the pump current, which steadies the oscillator's
control voltage.

The reference arrives through a 50 ohm source with 100 ps edges. Supplies are 1.2 V for MOS and
2.5 V for HBT circuits, each 5% either way, over -40 to 105 C. A register write sets M from 4 to 7,
and the output is 4M times 125 MHz. Two HBT CML divide-by-2 stages feed a CML-to-CMOS converter,
which drives a TSPC programmable divide-by-M, so N runs from 16 to 28.

The blocks are:
- a TSPC phase-frequency detector;
- a pump whose complementary switches hold the source drains at the output voltage;
- the discrete-time filter, with cap_cmim and MOS switches;
- the frequency-to-voltage converter;
- a differential HBT ring with a switched-capacitor band bank;
- the dividers;
- an rppd bias generator;
- an HBT CML output buffer.

Leaf cells are xschem schematics, and the levels above them are SPICE. The closed loop runs on
transistors at every corner, starting near lock.

The oscillator ring is then drawn in Magic, checked, extracted and put back into the loop.

The SystemVerilog logic holds a small register block, a start-up sequencer, and a lock and
loss-of-lock detector. It also holds a band search that compares divided-clock edges with 64
reference cycles, and a pump-current trim per M that keeps the bandwidth steady.

The model is a behavioural loop in ngspice. It has a Verilog-A oscillator and a Verilog-A filter
whose switches are conductances driven by the logic's phases, all built with OpenVAF. XSPICE and
Verilator through d_cosim carry the logic. A short numpy and scipy noise budget goes with it, and
its measurement code is tested on known signals.

Binding rows, at every corner unless stated:
- 2.0, 2.5, 3.0 and 3.5 GHz are each reached by a band whose control voltage stays inside the
  middle 60% of its range, with 15% overlap between adjacent bands (transistor benches, extracted
  oscillator).
- Closed-loop bandwidth is 2 to 5 MHz, with phase margin of at least 45 degrees, at N = 16 and
  N = 28, after trim (model).
- Lock comes within 15 us of enable, band search included (model).
- Reference spur is at most -35 dBc (pump and filter bench with the oscillator's simulated gain).
- Static phase error is at most 100 ps, untrimmed (detector, pump, filter and converter bench with
  mismatch).
- Integrated jitter from 10 kHz to 50 MHz is at most 6 ps rms at 3.5 GHz. This is an estimate from
  .noise and impulse-sensitivity data.
- Power is at most 40 mW at 3.5 GHz, typical corner (transistors).
- The model is within 20% of transistors on the response to a phase step.

Stretch rows: jitter at most 4 ps rms, and spur at most -45 dBc.

C bring-up code, built with gcc, writes M, runs the band search, waits for lock and reports
failure. It runs against the model through a register shim, including a case where no band fits.
The datasheet states each figure's source.

A fractional mode for finer rate steps would come later.

Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in
tests/fixtures/.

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
| closed_loop_lock | step.lock_offset_ps | -100 to 100 ps | whole transistor loop at N = 28 started near lock: mean edge offset over the last 200 ns |
| model_match | step.error_pct | at most 20 % | largest model-minus-transistor difference in the divider edge offset after a 200 ps reference step, as % of the step |

Stretch rows: ref_spur_stretch (-45 dBc) and jitter_stretch (4 ps), printed and not gating.
