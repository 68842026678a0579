# cp: the bench's CPU time against CI's budget

What failed: the cp bench took 568 to 1001 CPU-s a corner (signoff/pending, ci_time), 1160.7 s at
tt by `python3 benches/cp.py --corner tt` at commit a9d9e43 (time_s 601.0, load 2 to 4 on 8 cores).

Cause: almost every operating point took dynamic gmin stepping (about 1200 iterations, 1.6 to 2 s),
and each deck took it again at every `op` and every `ac` (ngspice's ac finds its own): 135 in the
27 loop-gain decks, 7 in each of the 30 mismatch samples, 10 in the static deck. Newton does not
converge from a neighbouring point of this circuit, even 0.3 mV of vs away in a dc sweep (every
point of the sweep fell back to gmin stepping), but it does in 14 iterations from .nodeset lines of
every node at the point's own solution, or of the nominal circuit for a mismatch sample.

Time a run at tt, before: swing 246 s, the four pair runs 38 s each, find 19 s, static 25 s, a
servo or gate deck 8 s, a dummy-node deck 25 s, a mismatch sample 15 s (ngspice's rusage, one run
at a time).

Fix:

- One run a vs finds the loop decks' 9 operating points (3 codes, 3 bias states) by gmin stepping,
  and each loop deck, one a bias state now, starts from its point's .nodeset lines.
- The loop decks' own `op` (printed levels only) is gone; 20 ac points a decade, not 40 (the
  margins move by at most 0.04 deg, the unity-gain frequencies by 0.2 %, read from the 40-point
  data at every point at tt).
- Each mismatch operating point is a deck of its own from the nominal point's .nodeset lines; the
  kit's mismatch sections draw in the netlist's order from the seed, so a seed's decks hold one
  sample (the currents of seeds 1 to 3 agree with the one-deck sample to 1.4e-6).
- The pair runs at 0.5 vdd and the swing run start from the find run's initial solution.
- From 100 C on (ss_hot) none of this helps: the kit's self-heating npn meets a NaN in the first
  iteration from any first guess ("The temperature limiting function received NaN") and every
  operating point takes gmin stepping, so no survey runs and the loop decks start from vdum at vs
  alone, as before; they still save the dropped `op`s and half the ac points.

`python3 benches/cp.py --corner C` (one bench at a time beside other helpers' jobs, load 2 to 4 on 8
cores), before at a9d9e43 and after at 4cfc088; the figures are as before but for one step of
the last printed digit in pair_q_fc_per_mv and a few loop margins (0.1 deg):

| Corner | cpu_s before | cpu_s after | time_s before | time_s after |
| --- | --- | --- | --- | --- |
| tt | 1160.7 | 769.7 (66 %) | 601.0 | 406.4 |
| ss_hot | 662.1 | 589.1 (89 %) | 350.5 | 316.3 |
| ff_cold | 872.7 | 523.8 (60 %) | 460.3 | 287.1 |

After, by run (rusage, tt / ss_hot / ff_cold, s): swing 268 / 219 / 249, four pair runs 137 / 130
/ 131, find 18 / 20 / 18, static 20 / 20 / 20, operating-point runs 59 / none / 54, 45 loop decks
59 / 199 / 51, mismatch samples 207 (210 decks).

Tried and not kept: a 20 ps maximum step in the pair and swing runs (the pair's charge at 0.5 vdd
moved by 0.13 fC, 18 % less CPU; the swing 13 % less); reltol 3e-4 in those runs (pair_q_dev_fc
0.386 to 0.315 fC at tt, 9 to 18 % less CPU); gmin stepping's factor, steps and iteration limits
and ngspice's optran (no fewer iterations, or source stepping at 36000).

Left: the transient runs, about 400 CPU-s a corner (the swing's 180 ns alone 210 to 250 s), are
the detector's real edges on the clock and divider at 10 ps steps; what they read is the pair's
whole period and 20 swing cycles. Their preamble (div's first edge at 8.2 ns, release 2 ns after)
could shrink by starting the divider nearer its first edge, not tried.
