# fvc: main-to-replica mismatch over seeded samples

The main path's balance error is its mean current less the replica's over whole reference periods,
relative to ifvc, with vs and vr held at vdd/2 and the sinks' gate held where the nominal replica
draws no net current (`python3 benches/fvc_mismatch.py --corner tt`, 30 seeds of the kit's MOS and
rppd mismatch). The design review (R-2; architecture, section 7) allows 2 % (1 sigma) and a mean
within 1.25 %.

What failed: 6.36 % at commit da46570 and 8.41 % at 5ff895d, on 1u/1u sources, 2u/1u sinks that
were switched off between pulses, and one-shots with minimum-length threshold inverters.

Cause. Switching the kit's mismatch off (mm_ok=0) on all devices but one group, on the working tree
between 4196a03 and f4595d7 (with the larger sources, sinks and one-shots below, and the keep-alive
and sink switches still at 0.5u/0.13u), gave these sigmas by the same bench:

| Group mismatched | Sigma, % |
|---|---|
| sources MPS1, MPS2 (6u/6u) | 0.53 |
| sinks MNK1, MNK2 (6u/8u) | 0.84 |
| one-shots (latches, RC, threshold inverters, buffers) | 0.64 |
| sink switches MNW and keep-alive switches MND (0.5u/0.13u) | 1.20 |
| MND alone | 0.99 |
| MNW alone | 0.83 |
| all | 1.76 |

The switches' share is the sink's drain node. Its level during a pulse is set by the threshold of
MNW, which works as a cascode at vs near vdd/2, and between pulses by MND's; both move the charge
of that node, which reaches vs at every pulse. At 0.065 um2 their thresholds spread by 15 mV.

Fix (commit f4595d7):

| Device | Before | After | Reason |
|---|---|---|---|
| MPS1, MPS2, MPD, MPX | 1u/1u | 6u/6u | 36 um2 at W/L 1 |
| MNK1, MNK2, MNC | 2u/1u | 6u/8u | 48 um2 at W/L 0.75, still saturated at vs 0.4 V |
| MND1, MND2 | none | 2u/0.5u | keep the sinks on between pulses, so no channel charge leaves vs at each pulse |
| MNW1, MNW2 | 0.5u/0.13u | 2u/0.5u | threshold spread 3.9 mV |
| ROSD, ROSR | 0.5 um by 40 um | 1 um by 60 um | rppd spread under 0.25 % |
| MDD2, MRD2 | 0.6u/0.13u and 0.3u/0.13u | 4u/1u and 2u/1u | threshold spread about 1.5 mV |
| MDD1, MRD1 | 1.2u and 0.6u wide | 2.4u and 1.2u | on-resistance under a tenth of the RC's |
| COSD, COSR | 100 fF | 52 fF | tpi back near 2 ns with the larger gates |

Result: 1.50 % (1 sigma) with a mean of -0.38 % and 0.00 % on the nominal circuit, at vsrv 0.422 V
(`python3 benches/fvc_mismatch.py --corner tt` at commit d299374, 92.5 s).

Cost. The larger sources leak more into vs from their wells while run is low: 224.9 pA at ss_hot
against the fvc bench's 200 pA (26.7 pA at tt; python3 benches/fvc.py at commit d299374). On the
FVC alone at ss_hot the leak reads 103 pA with 1u/1u sources, 151 pA with 3u/3u and 222 pA with
6u/6u, and 199 pA with the run switches 1u/0.5u; fingers do not change it. A run switch between
the main source's drain and vs would keep the source's well off vs; it is not built yet.

The mismatch bench now runs three samples at a time (WORKERS, one ngspice thread each).

## At the ends of the lock range

Lock spans 0.23 V of vs at ss_hot, and MNK1 is saturated only down to about 0.4 V, so the bench
also samples vs at 0.2 and 0.8 vdd, with the same 30 seeds and a vsrv search at each point (vr is
held at vs, as the amplifier holds it). `python3 benches/fvc_mismatch.py --corner tt` at commit
0926d67, one run at a time, 537 s of CPU:

| vs | vsrv, V | Sigma, % | Mean, % |
|---|---|---|---|
| 0.5 vdd | 0.4219 | 1.47 | 0.16 |
| 0.2 vdd | 0.4946 | 2.59 | 0.04 |
| 0.8 vdd | 0.3970 | 1.43 | 0.23 |

What failed: 2.59 % at 0.2 vdd against 2 %. The means stay within 1.25 %.

Cause. At 0.24 V the sink's drain sits below MNK's saturation voltage, and vsrv rises by 73 mV to
hold the balance, so MNK1 and MNK2 work in triode behind MNW, which is then a resistor rather than
a cascode. The current then follows MNW's threshold and MNK's drain voltage, which mid range hides.
Per seed the error at 0.2 vdd follows the one at mid range (correlation 0.74), with a part of its
own of 1.8 % (sigma of the difference), which fits MNW1 and MNW2 (2u/0.5u, 3.9 mV) coming in. The
groups were not yet split by switching mismatch off device by device, as above, so the share of
MNW against MNK and the keep-alive switches is not measured.

Fix to try: MNW1 and MNW2 larger (their threshold spread falls as the square root of the area, and
their charge at each pulse grows with it), or sinks with a lower saturation voltage (MNK wider),
each with the fvc bench's tpi and recovery figures re-read.
