# loop: the static offset's terms, and the settling run's divided edge

What failed: the design review (R-19) found the lock benches apart by up to 74 ps: the settling
runs at +36.5, +39.0 and +35.8 ps (tt, ss_hot, ff_cold), the model fed with the same blocks at
+8.9, +3.1 and +14.8 ps, the whole transistor loop at tt at about -28 to -37.5 ps, and the pump's
own zero-charge offset 1.5 ps at tt. The settling run's divided edge came from the behavioural
block (model/divosc.va through its 500 ohm output), the whole loop's from divm's buf_16, so the
offset was thought to follow the divided edge's shape at the detector.

## The terms

In lock the charges into the filter in a reference cycle sum to zero. With w_up - w_dn the
pulse widths' difference and Icp the pump's current (the step bench's blocks run), the lock
offset (div less ref at vdd/2 on the detector's pins) splits exactly into four terms:

| Term | Read as | Source |
|---|---|---|
| detector | offset - (w_up - w_dn) | the edges' shapes against the detector's paths and thresholds, dn's reset against up's |
| pump | (w_up - w_dn) - Q_cp / Icp | the pump's own charge at equal widths (mismatch, switch charge), and its gain against Icp |
| fvc | - Q_fvc / Icp | the FVC's main sink against its source: one-shot widths, mirrors, the servo's state |
| rest | (Q_cp + Q_fvc) / Icp | every other charge into the filter: leakage, the bench's rshunt, charge still moving into Cc |

Charge injection of the filter's switches and of the phases is periodic in lock and nets to
zero over a cycle, so it has no term of its own; it appears only through the pump's current at
the moment of its pulses. The step bench now reads the four terms from its settling run's lock
window (ammeters on the pump's and the FVC's outputs into vs; benches/step.py, offset_terms) and
prints them as term_detector_ps, term_pump_ps, term_fvc_ps and term_rest_ps beside
lock_offset_ps.

## The divided edge's shape at the detector

A hand deck (not kept) of ref_rx, pfd, cp, dlf_phase, fvc and bias_gen, vs held, ref through
50 ohm with 100 ps edges, the cells at commit d8836da, 13 reference cycles, drove the detector's
div input three ways at the same timing: the blocks run's 50 ps PULSE, the behavioural block
directly (tr 30 ps, as the settling run had it), and the behavioural block through divm's buf_16.
Each case ran at two offsets; the offset where w_up - w_dn crosses zero is the detector's term
alone (with the pump's current and its loads, but no charge):

| Corner | ref rise, ps | div rise: PULSE / behavioural / buf_16, ps | zero-width offset: PULSE / behavioural / buf_16, ps |
|---|---|---|---|
| tt | 39 to 43 | 40 / 48 to 50 / 31 to 33 | -1.5 / -3.1 / +1.9 |
| ss_hot | 53 to 56 | 40 / 48 to 49 / 37 to 39 | +3.8 / +1.1 / +3.2 |
| ff_cold | 30 | 40 / 51 / 21 to 23 | -3.1 / -4.2 / +0.7 |

The behavioural edge through 500 ohm into the detector, dlf_phase and the FVC rose in about
50 ps, against 21 to 39 ps from buf_16. Its shape moves the offset by 2.1 (ss_hot) to 5.0 ps (tt),
not by tens of ps. w_up - w_dn grows 1.15 to 1.37 times as fast as the offset, so the detector's
term read at a lock window also moves with that window's offset. The FVC's main and replica
one-shots were equal within 1.5 ps in every case (about 0.1 ps of offset).

Fix: the settling run's block now emits divm's inner edge (divi, the first tspc_div23's output),
with the rise fitted there in the fit runs (123.6 ps at tt), into the kit's buf_16 as in
spice/divm.spice, which drives div into the detector, dlf_phase and the FVC. The fit runs also
measure the stage's delay (81.4 ps at tt), by which the block's edge is placed earlier. The
settling run then showed div rising in 27.9 ps at the detector at tt (ref 37.6 ps). Its cost did
not change: 675 s against 663 s for the settling run at tt on the same machine.

## The step bench at tt

`python3 benches/step.py --corner tt` (STEP_JOBS=1), at three commits on one machine:

| Figure | d8836da, behavioural edge | b1bffdb, buf_16 | ebc6a2d, buf_16 |
|---|---|---|---|
| lock_offset_ps | 7.33 | 13.10 | 13.10 |
| drift_ps | -3.86 | -3.68 | -3.68 |
| model_lock_offset_ps | 5.05 | 2.43 | 5.38 |
| error_pct | 3.01 | 2.89 | 6.45 |
| term_detector_ps | | -0.36 | -0.36 |
| term_pump_ps | | -2.28 | -2.28 |
| term_fvc_ps | | -0.69 | -0.69 |
| term_rest_ps | | 16.43 | 16.43 |

(b1bffdb's run had the model README's change in its work tree; ebc6a2d differs from it in the
model run's step, see below, so its transistor figures are the same.) The edge moved the lock
offset by +5.8 ps, as the hand deck predicted (+5.0). The rest is the largest term: the loop still
moves in its lock window (drift -3.7 ps), so charge still flows into Cc. The settling run's deck
of b1bffdb at tt, run again by hand to 2.67 us with the step held until the drift stayed under
0.5 ps at two checks (it stepped 1634 ns after release), gives the terms along the slow tail
(each over 100 ns, read with offset_terms):

| Window from, ns after t = 0 | offset | detector | pump | fvc | rest |
|---|---|---|---|---|---|
| 563 | 54.47 | -8.79 | 2.71 | -0.52 | 61.06 |
| 763 | 27.53 | -3.97 | -0.37 | -0.56 | 32.43 |
| 963 | 13.97 | -0.60 | -2.17 | -0.63 | 17.37 |
| 1163 | 8.19 | 0.78 | -2.82 | -0.84 | 11.08 |
| 1363 | 5.64 | 1.18 | -2.80 | -0.87 | 8.13 |
| 1563 | 4.60 | 1.42 | -2.81 | -0.91 | 6.90 |

So at tt the loop settles near +4 ps: detector +1.4 (the hand deck's +1.9), pump -2.8 (Q_cp
against w_up - w_dn over the tail: 76.9 uA and +0.29 fC at equal widths, against the blocks
run's 84.8 uA), FVC -0.9 (0.07 fC a cycle), and a rest of about +6.9 that still falls. Of that
rest, the bench's rshunt of 100 Mohm on the filter's four nodes at 0.72 V draws 29 nA, 2.7 ps;
the other 4 ps, not split here, are leakage and the tail still falling.

## ss_hot and ff_cold

`python3 benches/step.py --corner C` (STEP_JOBS=1). ff_cold ran at ebc6a2d beside the tt run;
ss_hot ran at db7a35f (the model still at 20 ps) and again at ebc6a2d:

| Figure | ss_hot, db7a35f | ss_hot, ebc6a2d | ff_cold, ebc6a2d |
|---|---|---|---|
| lock_offset_ps | 30.54 | 30.54 | 15.93 |
| drift_ps | -3.96 | -3.96 | -4.16 |
| model_lock_offset_ps | 28.64 | 27.68 | 8.73 |
| error_pct | 5.17 | 5.94 | 7.60 |
| term_detector_ps | -3.01 | -3.01 | -2.00 |
| term_pump_ps | 16.28 | 16.28 | 1.10 |
| term_fvc_ps | -0.15 | -0.15 | -0.83 |
| term_rest_ps | 17.42 | 17.42 | 17.66 |
| lock_div_rise_ps, lock_ref_rise_ps | | 36.7, 51.9 | 21.7, 28.5 |

At ff_cold the offset fell by about 0.7 of each step per 100 ns along the tail (43.8, 32.1, 23.9,
17.9, 13.8 ps), towards about +3.5 ps; Q_cp against w_up - w_dn over the tail gives 89.4 uA and
-0.13 fC at equal widths (+1.5 ps), the blocks run's 89.8 uA.

At ss_hot the pump's term is the large one. The settling run's deck of db7a35f at ss_hot, run by
hand to 2.67 us in the same way (it stepped 1954 ns after release), settled near +18 ps:

| Window from, ns after t = 0 | offset | detector | pump | fvc | rest |
|---|---|---|---|---|---|
| 583 | 60.36 | -9.51 | 23.97 | -0.75 | 46.64 |
| 983 | 30.66 | -3.06 | 16.00 | -0.17 | 17.89 |
| 1383 | 21.73 | -0.74 | 14.20 | -0.28 | 8.54 |
| 1883 | 18.05 | 0.10 | 13.29 | -0.34 | 4.99 |

Over the tail Q_cp against w_up - w_dn gives 70.4 uA, against the blocks run's 89.4 uA, and
-0.84 fC at equal widths: the pump's own charge alone is +11.9 ps of offset, and the rest of its
term (1.4 ps at the last window) is its current's shortfall times w_up - w_dn. The blocks run's
pulse pairs read -1.01 fC at zero offset (pump_q0_fc), with the detector's own term for the
PULSE edges in it. The rest settles near 5 ps, of which the rshunt draws 2.1 ps at 0.59 V.

## The model

The model run now carries the first three terms from its own settling run: the detector's as a
later clock of the div flip-flop in model/pfd_x.spice (tskew), the pump's as the pump model's
ileak, and the FVC's as its serr (model/README.md). The rest is not carried, since it is the
transistor run's leakage and its unsettled tail. The bench prints terms_carried_ps beside
lock_offset_ps and model_lock_offset_ps.

What failed on the way: the model's lock offset did not follow the carried terms at its 20 ps
maximum step. Hand runs of its deck at tt (b1bffdb's figures, held until the drift stayed under
0.3 ps at two checks) settled at +4.8 ps with every term 0, and moved by -2.9, -2.7 and -1.4 ps
for -3 ps of detector, pump and FVC term alone, and by -13.6 ps for the -3.3 ps that the run
carried. Cause: its adc bridges see an edge at the first step past the crossing, so each edge
carries up to a step of delay, and which steps fall on the edges changes with every figure. At a
4 ps step the same deck settled at +2.8 ps with no term and moved by -3.2 ps for -6 ps of
detector term and by -6.8 ps for -3 ps of FVC term; at 2 ps, -0.1 ps, and -2.4 ps for -3 ps of
pump or FVC term; at 1 ps, +0.7 ps, and -3.0 ps for -3 ps of pump or FVC term. Fix: the model
run keeps a 1 ps maximum step, and writes ref and div only (about 100 MB a run, 28 to 41 s against
3 s).

In the bench both runs are read in their lock windows before they have settled: at ebc6a2d at tt
the model read 5.38 ps with a drift of -3.77 ps, against the carried -3.34 ps, and the transistor
run 13.10 ps with its rest of 16.43 ps. Each run's tail is its own, so the two figures agree only
within their tails. Settled, the model at a 1 ps step follows the carried terms within 0.7 ps, and
the transistor run at tt is the carried terms (-2.3 ps in its last window) plus a rest of about
7 ps that still fell.

## Against the whole loop

Not run here: the power and cycles benches belong to the whole-loop work. Its figures in the
review and in signoff/pending (-28.0 ps at 0fbc6e9, -37.5 ps at 22e690b, -28.7 ps with a drift
of -196 ps at 89aa3d6) come from earlier circuits or an unsettled run, and none was split into
these terms. With divm's edge the settling
run and the whole loop now share the detector's, the pump's and the FVC's terms; what differs is
the rest (each run's own tail and leakage) and anything of the ring's. The review's test, the
power and cycles benches printing the same four terms beside the model's, stays open.

## Budget

The architecture's static-phase table (section 7) has no line for the edges' shapes: its "pfd
width mismatch" line (5 ps) is the detector's term with equal edges. Proposed term line, beside
that one:

| Term | Systematic, ps | Random, 3 sigma, ps |
|---|---|---|
| divided edge's shape at the detector (divm's buf_16 against ref_rx), measured as the detector's term above | 3.2 | |

Each term of this note against the table: detector, the "pfd width mismatch" line and the line
above; pump, "pump up/dn" (4.5 ps); fvc, "FVC main-to-replica" (2 ps); rest, "leakage at 105 C"
(10 ps), and at a lock window also the unsettled tail, which is no static term. Switch injection
and the phases' charge (10 ps each in the table) net to zero in lock and show only through the
pump's current. The bench's rshunt (2.7 ps at tt, 2.1 ps at ss_hot) is a term of the bench, not
of the circuit.

Not met: at ss_hot the pump's own charge at equal widths alone is about 12 ps (-0.84 fC at
70 uA), well over the table's 4.5 ps for the pump's systematic term; at tt it is -3.7 ps and at
ff_cold +1.5 ps. The pump is not changed here; the settled sum at ss_hot, about +18 ps, is still
inside the table's 41.5 ps of systematic terms.
