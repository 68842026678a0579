# Coedra behavioural loop model

The clock-multiplying loop in ngspice, block by block: the oscillator, filter, pump and
frequency-to-voltage converter (FVC) as Verilog-A built by OpenVAF, the detector, dividers,
one-shot and filter phases as XSPICE digital with an explicit delay on every gate and bridge.
Figures are the architecture's starting budgets (section 3) at tt, M = 7 (N = 28, 3.5 GHz from
125 MHz), kept in `params.spice`, to be replaced by the transistor blocks' measured figures. So far
the detector's and dlf_phase's delays are set from their transistor cells at tt; the oscillator,
pump, FVC and filter still carry the budgets.

## Files

| File | Block | Kind |
|---|---|---|
| `vco.va` | ring oscillator, one band | Verilog-A |
| `divosc.va` | oscillator and dividers as one block emitting divided edges (step bench) | Verilog-A |
| `divosc_bank.va` | the same with the band bank, M and the start-up from the logic's pins (logic bench) | Verilog-A |
| `cp_trim.va` | charge pump whose current follows the trim pins | Verilog-A |
| `fvc_trim.va` | FVC whose source follows the trim pins (icp / ratio) | Verilog-A |
| `vpre_sel.va` | preset level selected by vsel, through the buffer's output resistance | Verilog-A |
| `dlf.va` | discrete-time loop filter (Cs, Ch, Cf, Cc and their switches, preset) | Verilog-A |
| `cp.va` | charge pump: switched currents with compliance, mismatch, leakage | Verilog-A |
| `fvc.va` | frequency-to-voltage converter: source and one-shot sink | Verilog-A |
| `pfd_x.spice` | phase-frequency detector | XSPICE digital |
| `div2_x.spice` | one CML /2 stage | XSPICE digital |
| `divm_x.spice` | TSPC /M | XSPICE digital |
| `oneshot_x.spice` | the FVC's one-shot, tpi after each divided edge | XSPICE digital |
| `dlf_phase_x.spice` | the filter's phases pt, p1, p2 | XSPICE digital |
| `params.spice` | the loop's figures as `.param` | |
| `loop.spice` | the closed loop at the top level of a deck | |
| `fit_phases.py` | dlf_phase_x delays from the transistor cell's phases.csv | Python |

`make model` compiles `*.va` to `build/osdi/*.osdi`. A deck includes `params.spice`, may override
any figure with a later `.param` line, includes `loop.spice`, and loads the four `.osdi` files
(`vco`, `dlf`, `cp`, `fvc`).
The step bench's model deck (benches/step_model.sp) uses `divosc.va` in place of `vco.va` and the
XSPICE dividers, and sets every figure from its own runs at the corner.

## Equations

Oscillator (`vco.va`). The phase is a quadrature pair of state variables, not an integral of
frequency (OpenVAF gets idtmod, timer, cross, transition and absdelay wrong):

    vc    = softclamp(vctrl, vmin, vmax)                  the band's control range
    f     = f0 + kv (vc - v0) + kv2 (vc - v0)^2           the band's tuning curve
    dx/dt = -2 pi f y + a w0 (1 - x^2 - y^2) x            w0 = 2 pi f0
    dy/dt =  2 pi f x + a w0 (1 - x^2 - y^2) y            radius held at 1
    outp, outn = vhigh - swing/2 (1 -/+ tanh(sharp x))    CML levels

Defaults: f0 = 3.5 GHz at v0 = 0.6 V, kv = 0.33 f0 per volt = 1.155 GHz/V, control 0..1.2 V.
The trapezoidal rule at 50 steps a cycle runs the pair about 0.13 % slow ((w h)^2 / 12); the loop
takes that up as 4 mV of vctrl.

Oscillator and dividers as one block (`divosc.va`). The step bench's settling run keeps the
pump side on transistors and replaces vco_ctl, the ring and the divider chain by this block, so
that no 3.5 GHz waveform is simulated. The block integrates the divided phase and emits divm's
edge. Its state pair turns k times slower than the divided clock, and the divided phase is k
times the pair's angle:

    f     = f0 + kv (vc - v0) + kv2 (vc - v0)^2           divided frequency
    dx/dt = -2 pi (f / k) y + a w0 (1 - x^2 - y^2) x       w0 = 2 pi f0 / k
    dy/dt =  2 pi (f / k) x + a w0 (1 - x^2 - y^2) y
    div   = vdd (1 + tanh(sharp (sin(k atan2(y, x)) - cos(pi duty)))) / 2

vc equals vctrl exactly between the limits (a parabola rounds each limit within vsoft), so the
fitted curve holds at the lock voltage to the last digit. The bench fits f0, kv and v0 (a line
through two held control voltages; kv2 stays 0), the duty and the 10-90 % edge tr at each corner
from its own runs of vco_ctl, vco_ring, outbuf, two cml_div2, cml2cmos and divm at M = 7. In the
settling run the block emits divm's inner edge (divi, with tr fitted there) into divm's own
output stage (the kit's buf_16), which drives div into the detector, dlf_phase and the FVC as in
the loop; the model run takes tr at div. With
k = 8 the trapezoidal rule's slowing of the pair, (w h)^2 / 12, is about 2e-6 at 50 ps steps,
under 1 ps of phase a microsecond; at k = 1 the settling run's steps moved the held edge by
about 40 ps in 400 ns. The chain's delay
from a ring edge to the divided edge is not modelled: a fixed delay inside the loop moves the
ring's phase and not the divided edge at the detector.

Filter (`dlf.va`). Each switch is a conductance set by its phase voltage:

    g(p)    = goff + (1/ron - goff) (1 + tanh((V(p) - vdd/2) / vw)) / 2
    Cs dvs/dt    = i_in - g(pt) (vs - vctrl) - ileak_s                  (i_in: pump and FVC)
    Ch dvctrl/dt = g(pt) (vs - vctrl) - g(p1) (vctrl - vf) - ileak_h
    Cf dvf/dt    = g(p1) (vctrl - vf) - g(p2) (vf - vc)
    Cc dvc/dt    = g(p2) (vf - vc)
    (plus, on each of vs, vctrl, vf, vc: - g_preset (v - vpre))

Cf is modelled with one plate at vss, its other plate flying between vctrl (p1) and Cc (p2):
once a cycle it moves Cf (vctrl - vc), a resistor Req = 1/(fref Cf) = 3.8 kohm. pt shares
charge between Cs and Ch: a pump charge Q gives the proportional step Q/(Cs + Ch) on vctrl.
Zero fref Cf / (2 pi Cc) = 435 kHz, pole near fref Cf / (2 pi (Cs + Ch)) = 7 MHz.

Pump (`cp.va`) and FVC (`fvc.va`), currents into vs; sw(p) = (1 + tanh((V(p) - vdd/2)/vw)) / 2:

    i_cp  = icp sw(up) tanh((vdd - vs)/vsat) - icp (1 + mis) sw(dn) tanh(vs/vsat) - ileak
    i_fvc = sw(en) [ ifvc tanh((vdd - vs)/vsat) - isink (1 + serr) sw(fs) tanh(vs/vsat) ]
    isink = ifvc tref / tpi          (the replica servo's balance, Isink tpi = ifvc Tref)

tanh is the compliance near the rails. In lock the FVC nets zero; a residue serr moves the
divided edge by serr Tref / 50 (32 ps for serr = 0.2), a pump mismatch by about mis x the pulse
width.

Detector (`pfd_x.spice`): two flip-flops (d = 1) clocked by ref and div, up tck after ref and
dn tck + tskew after div; AND of the outputs, OR with not-en, resets both: pulses tck + trst + tck
wide in lock. en low holds the reset (DR-6). tskew (0 by default) is the detector's term of the
static offset: the width of dn less that of up, less the edge offset, measured on transistors with
the real edges (divm's output stage into the detector, ref from ref_rx). The model's loop then
locks with div tskew earlier.

Static offset. In lock the charges into the filter a cycle sum to zero, so the divided edge's
offset from the reference is a sum of terms, each in ps:

    offset   = detector + pump + fvc + rest
    detector = offset - (w_up - w_dn)        the edges' shapes against the detector's paths
    pump     = (w_up - w_dn) - Q_cp / icp    the pump's own charge at equal widths
    fvc      = - Q_fvc / icp                 the FVC's main sink against its source
    rest     = (Q_cp + Q_fvc) / icp          leakage, and charge still moving in the filter

The step bench reads them from its settling run (ammeters on the pump's and the FVC's outputs,
up and dn widths, the lock window's offset) and gives the first three to its model run:
tskew = -detector, cp's ileak = pump icp / tref (out of vs), fvc's serr = fvc icp / (ifvc
tref). The rest is not carried: it is the part of the transistor run that has not settled or
leaks. The bench prints lock_offset_ps, model_lock_offset_ps and terms_carried_ps side by side.

Oscillator and dividers with the logic's pins (`divosc_bank.va`). The band's five bits and M's
two bits are input voltages, each through sw(p) = (1 + tanh((V(p) - vdd/2) / vw)) / 2, so that a
code is a sum of bit weights and a changing bit moves the frequency within its 30 ps edge:

    1/fmid = bank_a + bank_b (31 - band) + bank_c (31 - band)^2     the bank law at vmid
    f      = fmid (1 + kr1 dv + kr2 dv^2) (1 + shift) u / (4 M)     dv = vc - vdd/2
    start_tau du/dt = sw(en) (1 - u) - (1 - sw(en)) (u - 1 + start_d0) start_tau / treset

u is the tuning current's start-up: held at 1 - start_d0 while en is low, it relaxes to 1 with
start_tau once en rises. The pair turns at 2 pi f sw(en) / k as in divosc, and div is held low
while en is low; its high time follows divm (2, 2, 3, 3 cycles of 4, 5, 6, 7). shift is a relative
frequency step that a bench may apply.

Pump and FVC with the trim pins (`cp_trim.va`, `fvc_trim.va`): cp's and fvc's equations with

    icp  = icp0 + sum w_k sw(t_k)            ifvc = icp / ratio

The FVC's en is the logic's run (its main path). Preset level (`vpre_sel.va`): vmid, vlo or vhi by
vsel (0, 1, 2), 0 V while en is low (bias_gen off), through rvpre into the filter's preset
switches.

Dividers: two toggle flip-flops (`div2_x`, clock-to-q tcq) and `d_fdiv` for /M (`divm_x`: the
output rises tcq after every M-th input edge, high for hc input cycles).

dlf_phase (`dlf_phase_x.spice`), the transistor cell's structure at the level of its timing:

    idle = not (up or dn)                       rises when the detector's reset ends
    q    = flip-flop clocked by idle, d = ref   a reset that ends after ref falls starts nothing
    s1..s6: delays from q of ts, tpt, tgap1, tp1, tgap2, tp2; s6 after tclr resets q
    pt = s1 and not s2 and idle and q;  p1 = s3 and not s4 and q;  p2 = s5 and not s6 and q

so after the reset ends: pt from tff + ts for tpt, p1 tgap1 later for tp1, p2 tgap2 later for
tp2. Non-overlapping by construction and never while up or dn is high. The delays in
`params.spice` are set at tt from the transistor cell's measured edges (DR-9: the phases.csv of
benches/dlf_phase.py, through `fit_phases.py`: pt 0.36..1.47 ns, p1 1.73..3.18 ns, p2 3.44..4.90 ns
after up and dn fall); `benches/dr9_phases.py` checks that the two agree within 100 ps.

Bridges: adc_bridge at mid swing (1 ps; an edge is seen at the first time step past its crossing,
so it carries up to a step of jitter), dac_bridge 0..vdd with 30 ps edges. XSPICE gates default
to 1 ns: every model here sets every delay (d_dff adds rise_delay or fall_delay to clk_delay).

## The loop with the logic

`benches/logic_loop.sp` closes the loop around the SystemVerilog logic: `divosc_bank`, `cp_trim`,
`fvc_trim`, `dlf` and `vpre_sel` with the XSPICE detector (held in reset while run is low),
one-shot and dlf_phase, and the logic with a self-checking host (`tb/cosim_top.sv`) built by
vlnggen and run by d_cosim. The host runs one case's program of register writes, reads and polls
on a 50.7 MHz hclk and can request one stimulus, which acts 2 ns after a falling reference edge:
the reference stepped (refb) or stopped, the oscillator's frequency jumped, or a leakage out of vs
swept over one sine period. The reference's edges are each two 25 ps ramps, so that the mid-swing
crossing is a breakpoint (a repeating PWL source put single wrong points at its period boundary).
`benches/lib/modelloop.py` writes the case's parameters (`case.inc`), runs the deck
until the host ends its program, and returns the host's verdict, the pins, the registers read,
the edges and the lock time; `benches/logic.py` runs the cases of `tests/cases/logic_cases.toml`.

With a 100 ps maximum step the bridge sees a reference edge 1.04 ps after its crossing (its 1 ps
delay) and a divided edge 2.5 +/- 1.2 ps after (4.6 ps at most, in lock): the block's sharp edge
holds the step short there.

## Parameters from the blocks

The model bench (`benches/model.py`, every corner) measures the transistor blocks at the corner
and writes the model's parameters, keyed as the behavioural loop with the logic reads them, to
`params.json` in its run folder. Each comes from a short run.

| Keys | Run | What is read |
|---|---|---|
| bank_a, bank_b, bank_c | the tuning bench's ring deck (tuning.Sim), vctrl = vmid | bands 0 and 31, and the bands that bracket each rate, fitted as 1/f = a + b x + c x^2, x = 31 - band |
| kr1, kr2, curves | the same deck at 0.2 vdd, vlo, vmid, vhi and 0.8 vdd | the curve of the band the search keeps for each M; kr1 and kr2 fitted over all of them |
| icp0, icp_w0..icp_w4, fvc_ratio | DC operating points of cp, bias_gen and fvc, vs at vmid | the mean of up and dn at code 0 and each single bit; Icp over the FVC source at code 16 |
| cs, ch, cf, cc, ron | the step bench's AC deck of dlf | each node's capacitance, the largest switch resistance |
| vmid, vlo, vhi, rvpre | bias_gen, vco_ctl and the held ring from enable, vpre into the four capacitors' sum | the three levels, and the tail time constant of each vsel step over that load |
| start_d0, start_tau | the same run | the tuning current's lag behind vctrl from the search's first count, times the curve's relative slope at vmid, fitted as one exponential |
| pfd_tck, pfd_trst, ph_*, tpi | ref_rx, pfd, dlf_phase, cp, fvc and dlf in lock for seven cycles | the detector's rise after ref and its pulse width, the phases after the reset ends, the one-shot |

fvc_serr is left at 0 (the servo's residue is the static phase error bench's), and ph_tff and
ph_tclr are the model's own. pfd_x clears a pulse tck after its reset, so its width is tck + trst.
The cell's reset clears faster than its clock sets (a 209 ps pulse, up 250 ps after ref, at tt), so
trst is held at a gate and tck set for the pulse to end where the cell's does.

The loop's transfer function (`loop_tf.py`) is the cycle of section 3 of the architecture with the
holding node at three values in a cycle: before pt, between pt and p1 (the pump's charge shared
with Cs) and after p1 (shared again with Cf). Each share leaves exp(-t / (ron Cser)) of the two
nodes' difference, t being the phase's length. Icp is the trim code's from the weights, and Kv the
slope of the kept band's curve where it reaches N fref. The bench checks it against this model's
own response to a 200 ps reference step at N = 28 (`benches/model_step.sp`, the stepped run less
an unstepped one, edge by edge), printed as tf_step_error_pct. The band and trim code are the
logic's own, read from its lock runs at M = 4 and 7 in the loop with the logic, which also give
the lock time at each M. `predicted_choice()` prints beside them what the measured curves predict:
the search's band by its count at vmid, the Kv count from the band's frequencies at vlo and vhi,
and the trim rule.

The pump's current here is static. The step bench's pulse pairs give about 9 % more charge a
picosecond than the static current at tt (106.4 uA against 98.0 uA at code 21).

## Running

    make model
    python3 benches/model_loop.py --corner tt     # lock at 3.5 GHz, M = 7
    python3 benches/dr9_phases.py --corner tt     # XSPICE dlf_phase against the transistor cell
    python3 benches/step.py --corner tt           # settling run and this model's step response
    python3 benches/logic.py                      # the logic in the loop, 20 cases (no corner)
    python3 benches/model.py --corner tt          # parameters from the blocks, bandwidth and margin

`model_loop` presets vs, vctrl, Cf and Cc to vmid (200 ohm source) for 50 ns with the pump and FVC
off, releases the preset and runs 2 us at 50 steps a VCO cycle. Over the last 200 ns it prints
lock_offset_ps (mean div - ref rising-edge offset at the detector), lock_ptp_ps, fdiv_mhz, vctrl_v
and locked, and writes the dlf_phase edge times to phases_model.csv in build/run/model_loop/tt_t27/.
