# cp: the pulse pair's charge moved with vs

**What failed.** A lock-width pulse pair (the real detector's reset pulses, trim 16) gave the pump
a net charge that moved by 3 to 4 fC between mid range and either end of the lock range. At tt, on
the pump of 4ae63db: +2.23, -0.97 and +1.19 fC at vs = 0.2, 0.5 and 0.8 vdd (the cp bench's
static, find and pair runs alone, by a script not kept). The datasheet's run at dea7446 gave
-0.97, -1.12 and -0.05 fC at 0.5 vdd and +2.23, +2.90 and +2.34 fC at 0.2 vdd (tt, ss_hot,
ff_cold): 43 to 62 ps of lock offset across the band plan that no budget line held.

**Cause.** Mostly the steering, not the buffer. Each source is steered by a transmission gate to
vs and another to the dummy node, the main gate's halves on up and upb, the dummy's on upb and
up. The two gates swap where up and upb cross, near vdd/2. With vs near vdd/2 neither half of
either gate conducts there (nmos Vgs near 0, pmos Vsg near 0.1 V), so np and nn float for tens of
ps and their charge then goes to whichever gate opens first; near either rail one half is still
on at the crossing. That gave a U, low at mid range. Second, the dummy-node buffer's output
cascodes (gates on vcn, 0.66 V, and vcp, 0.22 V) drop out with vdum at 0.24 or 0.96 V, where the
one input pair left on must carry the whole output's ratio error: +4.5, -1.0 and -6.2 mV at 0.2,
0.5 and 0.8 vdd (tt, both sources idle).

**What we tried** (tt, q at 0.2 / 0.5 / 0.8 vdd in fC, worst deviation from mid; netlist edits in
a scratch copy unless a commit is named):

| Pump | q, fC | dev |
| --- | --- | --- |
| as at 4ae63db | 2.23 / -0.97 / 1.19 | 3.20 |
| dummy node held at vs by an ideal source | 1.66 / -0.93 / 1.74 | 2.66 |
| that, with both transmission gates twice as wide | 3.59 / 0.41 / 4.14 | 3.73 |
| that, ideal 76 uA sources | 2.50 / -0.27 / 2.67 | 2.95 |
| ideal sources, nmos halves as wide as the pmos | 4.38 / 0.61 / 3.30 | 3.78 |
| ideal sources, gates half size | 1.19 / -1.13 / 1.34 | 2.47 |
| ideal dummy node, 25 fF more on nn (on np) | 1.56 / -0.62 / 1.63 (1.37 / -1.30 / 1.56) | 2.25 (2.86) |
| gates driven by ideal OR and AND of up and up 40 ps late (make before break) | 0.35 / -0.71 / -1.06 | 1.06 |
| the same in NOR and NAND gates | 4.76 / -0.54 / 5.56 | 6.10 |
| two inverters a gate, weak first stage in the dummy's chains | 1.56 / 1.60 / 1.58 | 0.04 |
| the same, ss_hot | 1.90 / 1.77 / 0.60 | 1.17 |
| the same, pmos gates' chains three times as strong | 2.40 / 1.49 / 2.04 | 0.91 |
| every gate on fast and off late | 2.38 / 0.43 / 1.84 | 1.95 |

So wider or narrower gates only scale the U; the overlap removes it, and how long the dummy stays
on sets what is left: a 0.4u/0.13u first stage gave 1.79, 1.82 and 1.89 fC (tt, ss_hot, ff_cold);
a first stage of 0.3u/0.5u in the pmos halves' chain 2.15 fC at ff_cold, 0.5u/0.26u 0.87 (ff_cold)
and 1.84 (ss_hot). The buffer's cascodes on lower gates (vcb 0.50 V, vcq 0.48 V at tt) bring its
offset to +1.8, -0.3 and -3.1 mV (ss_hot +2.9, -0.5, -5.3; ff_cold +1.5, -0.2, -2.2).

**Also met.** With the buffer's pmos cascodes at vdd - 0.7 V (vcq) the cp bench at accd9f1 failed
at ss_hot: vs = 0.8 vdd, code 31, dn held on, the buffer's loop gain was 0.90 at 1 kHz. We read
this as the pmos mirror that feeds its sink (MBP4) left with too little headroom for the 121 uA
(not checked device by device). With vcq back at vcp that case gave 79.7 deg, with MPW at 0.6u and
0.45u 80.6 and 80.3 deg (the dummy-node deck alone at ss_hot); the bench at eb39b28 gives
dummy_pm_deg 65.5 at ss_hot over every case.

**Fix** (commit eb39b28). Each steering gate is driven through two inverters of its own; the
dummy's chains start with a weak device (0.3u/0.26u), so the dummy gate opens with the main's and
turns off some 40 ps after the main has turned on: make before break, no dead zone at any vs. The
buffer's cascodes moved to their own biases, vcb about 0.57 V (MNVB) and vcq about vdd - 0.85 V
(MPW, 0.5u/1.5u), which keep the nmos ones saturated at 0.2 vdd and help at 0.8 vdd.

`python3 benches/cp.py --corner C` at eb39b28 (every other check of the bench met at each corner):

| | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| pair_q_fc_vs20 / vs50 / vs80, fC | 1.20 / 1.62 / 1.76 | 1.35 / 1.81 / 1.01 | 0.98 / 1.48 / 2.22 |
| pair_q_dev_fc (at most 0.5) | 0.42 | 0.80 | 0.74 |
| pair_q_dev_ps | -5.5 | -11.4 | 8.8 |
| pair_q_fc_per_mv | 0.054 | 0.045 | 0.071 |
| cpu_s | 908.8 | 558.0 | 676.7 |

At tt the buffer's idle offset over 30 samples is 2.29 mV (1 sigma), 4.8 ps at 3 sigma by
pair_q_fc_per_mv. At accd9f1 (vcq at vdd - 0.7 V) tt gave 1.12 / 1.62 / 1.86 fC (0.498) and
ss_hot 1.10 / 1.83 / 1.15 fC (0.724) before the failure above.

Left: the charge at mid range rose from about -1 to +1.5 to +1.8 fC (18 to 26 ps); it no longer
moves with vs, but it is a pump term of the static phase. The overlap that flattens one corner
bends another (ss_hot peaks at mid range, ff_cold leans with vs), so a gate drive whose split does
not hang on the overlap's length is the next step.
