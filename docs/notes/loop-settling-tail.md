# loop: the power run's settling tail after a 0.35 ns release

The power bench releases the whole transistor loop at tt, M = 7, from a held state whose divided
period is the reference's, with the divided edge 0.35 ns late. With the filter first drawn (Cc 96
pF, Cs = Ch = 3 pF) and the pump at code 16, the loop still drifted by tens of picoseconds a 100 ns
window 450 to 500 ns after the release, so CI's 250 ns bound cut it unsettled (mean -28.7 ps,
drift -196.3 ps in the gear run of the sign-off deck at commit 89aa3d6) and power, lock_tt and
lock_tt_settled stayed pending. The sections below give the cause, the attempts, and the filter
that mends it (the last section). The early sections describe the bench's old rule: from 250 ns
after the release, the mean offsets of the last two 100 ns windows compared every 25 ns, stopped at
the second check in a row whose drift is at most 5 ps.

## What the tail is

The design review (R-18) named two causes: the FVC servo's coupling to vs, and the integral path
through Cc with a loop at about 0.85 of the plan's gain at code 16 (Icp 84.8 uA from the pump bench,
Kv 0.88 to 0.99 GHz/V from the noise and tuning benches, against 75 uA and 1.155 GHz/V). The runs
below show that the first is not what holds the loop back now, and that the second is a property of
any type-II loop started this way.

The held start is at the lock frequency, so the filter's capacitors must end where they began. The
net charge of the pump over the settling is then zero, and so is the offset's integral over time,
taken from its final value (the FVC's frequency term changes this by 1/50 of a cycle's worth). The
first lobe of a 0.35 ns release, about 100 ns long, has to be paid back by a tail of the opposite
sign, and that tail decays at the loop's slowest pole, near the filter's zero. At code 16 the tail
reaches about -70 ps and takes more than 600 ns to flatten.

The bench's rule adds a delay of its own. At a check at time t it compares the windows that end a
cycle before t, so at 300 ns the earlier window starts 92 ns after the release. For two checks in a
row to pass by 300 ns, the offset must have moved by less than 5 ps between the windows, so the loop
must be essentially still from about 70 ns after the release. A loop at the top of the bandwidth row
(5 MHz) has a time constant of about 32 ns, and the offset of a first-order loop from 0.35 ns still
drifts by 12.4 ps at 275 ns and 5.8 ps at 300 ns, so it stops at 350 ns. A search of the model over
Icp (60 to 200 uA), Cf (0.7 to 4.2 pF), Cs = Ch (1 to 4 pF) and Cc (96 pF to 1 uF), keeping the
bandwidth and margin rows at 0.8, 1 and 1.25 times the gain, found no loop that the rule stops
before 350 ns, and only Cc of 400 pF and more stops there. No loop inside the bandwidth and margin
rows meets the rule by 300 ns from this start.

## Model

model/loop_tf.py is the sampled loop of architecture section 3, one update a reference cycle: the
pump's charge on Cs, pt sharing Cs and Ch, p1 sharing Ch and Cf, p2 sharing Cf and Cc, and the
oscillator running at the old vctrl for 0.3 of the cycle and at the new one for the rest. The FVC
servo's coupling is carried as a term of vs: vo follows each move of vs by a gain (1 + CVR/Cint, 7.7
as drawn), recovers with the servo's 60 ns time constant, and puts 0.02 fC a cycle a mV of its error
into vs with the sign that moves vs further. With the plan's figures the model gives a unity gain of
1.70 MHz, 55.1 degrees and a closed-loop bandwidth of 2.84 MHz, against 1.7 MHz, 55 to 58 degrees
and 3.0 MHz in the architecture. `python3 model/loop_tf.py` prints the table below. The bandwidth
and margin columns are at 0.8, 1 and 1.25 times the stated gain, the spread left after trim by the
pump current's 15 % and the capacitors' 10 %. "Settled by the rule" is the bench's stop, and "quiet
from" is the first check after which every drift stays within 5 ps.

| Loop | BW, MHz | PM, deg | Settled by the rule, ns | Quiet from, ns | Mean / drift at 250, 300, 350 ns, ps |
|---|---|---|---|---|---|
| code 16, filter as drawn | 2.11, 2.60, 3.20 | 55.6, 55.5, 54.3 | 975 | 950 | -27 / -177, -61 / -106, -74 / -47 |
| code 22, filter as drawn | 2.74, 3.37, 4.09 | 55.3, 53.9, 51.6 | 800 | 775 | -61 / -164, -72 / -66, -64 / -3 |
| code 16, Cf 1.4 pF | 2.96, 3.56, 4.21 | 53.6, 50.6, 47.0 | 600 | 575 | -67 / -172, -72 / -60, -54 / 13 |
| code 16, Cf 1.4 pF, Cs = Ch = 2 pF | 3.05, 3.76, 4.54 | 58.4, 55.7, 52.2 | 575 | 550 | -55 / -140, -54 / -37, -41 / 14 |
| code 22, Cc 288 pF, Cs = Ch = 2 pF | 2.60, 3.33, 4.20 | 67.6, 64.8, 61.3 | 375 | 475 | -20 / -121, -26 / -41, -24 / -4 |
| code 22, Cc 800 pF, Cs = Ch = 2 pF | 2.55, 3.30, 4.18 | 70.4, 67.0, 63.0 | 375 | 350 | -9 / -114, -13 / -36, -11 / -3 |
| code 22, Cc 1 uF (type I for the run) | 2.52, 3.28, 4.17 | 72.0, 68.2, 63.9 | 375 | 350 | -2 / -109, -6 / -33, -3 / -1 |
| code 16, FVC servo coupling 7.7 | 2.22, 2.80, 3.48 | 57.6, 57.1, 55.3 | 975 | 950 | -32 / -174, -60 / -95, -68 / -35 |

The servo's coupling moves the run by a few picoseconds only, since its charge is small next to the
pump's. A lower zero (larger Cc) shrinks the tail, and a smaller Cf or smaller Cs and Ch raise the
bandwidth, but even a filter whose integral path never moves during the run stops at 375 ns, and the
filters that come near it hold three to eight times the architecture's 96 pF.

## Attempts on transistors

Each run is `POWER_BOUND_NS=600 python3 benches/power.py --corner tt` (the same deck and rule as in
CI, bounded at 600 ns after the release), three ngspice runs at once with other jobs on the machine.

| Attempt | Commit | Mean / drift at 250, 300, 350, 400, 450, 500 ns, ps | Outcome |
|---|---|---|---|
| none (the sign-off deck on gear, by hand) | 89aa3d6 | -28.7 / -196.3 at 250 ns | ended at its 250 ns bound |
| 1. FVC servo decoupled from vs: CVR from vr to vs, not to vss, so vo follows vs about 1:1 instead of 7.7 times | 94a2f17 | -25.0 / -196.5, -59.8 / -117.6, -68.0 / -43.0, -65.2 / -5.4, -58.8 / 9.2, -50.9 / 14.3 | unsettled at 600 ns (-26.1 / 24.7 at the last check); over the last 200 ns lock_offset_ps -36.58, drift_ps 23.86, total_mw 23.74; 3276 s |
| 2. As 1, with the pump at code 22, the code that the trim rule gives from the tuning bench's Kv at tt (TRIM = 22 and the servo's guesses in a copy of benches/lib/loop.py outside the project) | 94a2f17 | -62.4 / -186.8, -76.8 / -81.5, -69.5 / -7.1, -52.8 / 24.0, -35.9 / 33.6, -25.8 / 27.0 | unsettled at 600 ns, its one passing check at the bound (575 ns: -23.0 / 6.7, 600 ns: -22.9 / 2.9); over the last 200 ns lock_offset_ps -23.83, drift_ps 2.15, total_mw 23.84; 3012 s |

Both runs follow the model: the means within about 6 ps and the drifts within about 20 ps up to 350
ns, less the loop's static offset of about -23 ps, which the model does not carry. The servo's
coupling is therefore not what holds the tail, and the loop's own dynamics are. Late in the run the
transistor loop is somewhat quicker than the model (at code 22 its drift is 2.9 ps at 600 ns, the
model's 10 ps), and the offset's area above its final value is not all paid back by then. The cause
was not looked for; a dependence of the pump's or the FVC's current on vs would do it. The runs were
started from commit 1a6428b, whose tree commit 94a2f17 holds unchanged.

The FVC with CVR to vs also failed two of its own checks at tt (`python3 benches/fvc.py --corner tt`
at 94a2f17, 1200 s on one thread): balance_mhz_servo 131.1 MHz against 121.1 to 128.9, and
run_off_leak_fa -1429000 against 200000. Neither is a current that the circuit draws. The bench
reads the FVC's current into vs through an ammeter at the vs pin, which now carries CVR's pulse
current at every replica pulse. A run of the same deck that saved CVR's current gave -1.41 nA of it
on average over whole periods, while vr - vs had moved by 17 uV, so the average is the integration's
error on the pulses, not charge. At 120 and 130 MHz the window is not a whole number of reference
periods either. The change was reverted (commit f5dc975), since it did nothing for the settling.

The third candidate, the filter's zero moved (Cc, Cf), was judged in the model only (the table
above) and not run on transistors. By the same search with the architecture's 96 pF, no loop inside
the rows stays within 5 ps of drift before 500 ns (the rule can stop one from 400 ns, on a passing
crossing of the drift), and the loops that stop by 375 ns need twice that Cc or more, a change to
the plan that the review would have to see first. xschem/dlf.sch, model/dlf.va and
model/params.spice were left as they were then.

The trim rule (architecture, sections 3 and 5: Kv counted at vlo and vhi, then the code that brings
Icp Kv / N to the per-M target) is the product's rule, and code 22 shortens the model's settling
from 975 to 800 ns. The bench then still fixed code 16, because the rule alone did not bring the run
near CI's time, and a bench that sets its own code needs the cycles bench run again at every corner.

## The filter chosen

The plan now allows Cc up to 300 pF and Cs, Ch down to 2 pF, and every loop bench runs the pump at
the code that the trim rule gives from Kv counted at vlo and vhi (benches/lib/trim.py: Icp Kv / N
held at the plan's nominal 75 uA times 0.33 fvco a volt). The filter is Cs = Ch = 2 pF, Cf 2.1 pF
and Cc 150 pF (25 of the 6 pF cells), which moves the zero from 435 to 280 kHz.
`python3 model/loop_tf.py` prints the trimmed loops at tt that it was chosen on:

| Loop | BW at 0.8x, 1x, 1.25x, MHz | PM, deg | Peaking at 1x, dB | Drift at 500, 600 ns, largest over 0.8x to 1.25x, ps |
|---|---|---|---|---|
| N = 16, code 22 | 2.57, 3.25, 4.07 | 63.8, 61.9, 59.3 | 0.99 | 7.9, 7.2 |
| N = 28, code 21 | 2.57, 3.25, 4.06 | 63.8, 62.0, 59.3 | 0.99 | 7.9, 7.2 |

A larger Cc shortens the model's tail further (at 1x gain the drift at 500 ns is 7.9, 5.3 and 3.9
ps for 150, 200 and 250 pF) but loads the vpre buffer more. The filter's preset load is now 156 pF
against 104, and bias_gen's vpre buffer ran out of slew with it: at ss_hot the filter came within 5
mV of vmid only 1.20 us after enable, past the 1 us bias wait. Its tail went from 40 to 80 uA (64
uA gave 976 ns). The preset bench at ss_hot then gives preset_err_mv 3.381, preset_settle_ns 902.1,
step_settle_ns 590.5, ripple_mv 6.594 (4.499 with the old filter, from the larger proportional
step) and leak_na 3.896 (`python3 benches/preset.py --corner ss_hot`, commit 418d226's tree before
it was committed).

On transistors the tail is shorter than the model's. The power bench at tt (`python3
benches/power.py --corner tt`, the same tree, code 21 from Kv 915.6 MHz/V) released 350.3 ps off
lock and stopped early at its second check within 3 ps, 475 ns after the release: lock_offset_ps
-28.30, drift_ps -0.58, total_mw 24.43, with 2725 s of CPU. Its rows' drift over the run, from the
same data, was -40.8, -4.0, 8.1, 7.9, 4.1 and 0.5 ps at 300, 325, 350, 375, 400 and 425 ns, where
the model of the table above (N = 28) gives -40.3, -18.8, -5.1, 2.9, 7.3 and 9.0. The step bench at
tt on the same tree settled 874 ns after its 0.55 ns release (lock_offset_ps 24.37, drift_ps -4.24,
error_pct 6.77), and the cycles bench at tt and ss_hot counted no ring cycle off N and pulled in
94.0 and 147.7 ps, and 110.8 and 134.8 ps.

The power bench now runs to a fixed bound of 600 ns after the release and the rows judge its last
200 ns; it stops earlier once two checks in a row, from 400 ns, are within 3 ps. The first check
comes after the drift's first turn (325 ns on transistors), so that an early stop is a settled one.
