# tuning bench: first versions over their time budget, one of them wrong

What failed, in order:
1. Eight oscillators (vco_ctl, vco_ring, cml_div2, outbuf each) side by side in one deck, each
   started by an .ic on its first stage: 110..135 s a deck against about 6 s for one oscillator,
   and about 1300 iterations of gmin stepping for each operating point; near 20 minutes a run
   against a budget of about 5.
2. One oscillator a deck with its control stepped through the five points in one transient, one
   period of settling after each step: 8.3 minutes a run, and wrong. Settling for half a period
   instead moved vc_3g5_pct from 50.9 to 57.1 at tt. A step of vctrl settles in the tune path
   (vco_ctl's source nodes and the ring's degenerated tune diode with its three x4 mirrors) with
   about 0.35 ns and a tail: 96% after 0.9 ns, 99.6% after 1.9 ns. That is 3..14 periods.

Cause: free-running oscillators in one deck share every time step, so the cost grows as their
count squared; an .ic pins nodes that the operating point then has to reach through gmin stepping;
a control step costs about 1 ns of settling, which is dearer than a fresh start from the operating
point at the fast bands.

Fix: one deck for each band and control point, started from its own operating point (15
iterations) by a 300 uA, 30 ps current kick; about 4.3 periods simulated at 50 steps a period; the
first rising crossing of outp - outn is skipped and the periods after it are timed from the
crossings. A two-deck pilot (bands 31 and 0 at vdd/2) sets each run's length and step; a run with
too few crossings is rerun longer. A stop on "timestep too small" (seen once, ss_hot 105 C, band 0
at vctrl = 0, in the ibias diode's self-heating model) is avoided by chgtol = 1e-16 and, if it
recurs, rerun once with a smaller step. time_s by hand on a shared machine: tt 27 C 295 s, tt -40
358, tt 105 376, ss_hot -40 309, ss_hot 105 424, ff_cold -40 309, ff_cold 105 301: the six signoff
runs sum to about 35 core-minutes against 30.

## Over budget again

What failed: the sign-off run at commit d35655d took 1072 to 1287 s a run (three corners, two
temperatures each), against the architecture's 30 core-minutes for all six.

Where the time went: by hand at tt the bench took 778 s in 51 decks (edge points 328 s, the
bands near a rate 224 s, drift 145 s, clock 24 s, ramp 21 s, pilot 14 s, end points 11 s). Each
of its 128 points paid an operating point of about 360 Newton iterations (direct Newton fails on
bias_gen's two self-biased cores and ngspice falls back to gmin stepping), then 7.4 periods of
transient at about 220 iterations a period. Each deck also paid about 0.8 s of netlist parsing. A
coarser step does not help, since the iterations a step rise with it (5.0 at 50 steps a period,
6.7 at 35), and at 30 and 40 steps a period band 0 stopped on "timestep too small".

Fix:
- The first deck at each temperature prints bias_gen's operating point, and every later deck sets
  it as a nodeset: each operating point then takes 13 to 15 iterations.
- A point settles 2.5 periods after the kick and times 2 periods (halves of one period each)
  instead of 3.5 and 3. The halves must still agree within 0.2 %.
- Up to 16 points share a deck, the band pins altered between runs like the control voltage. A
  run stopped by "timestep too small" is rerun alone with a smaller step, and the deck's other
  runs are kept (ngspice goes on with the next run after such a stop).
- Looser abstol and vntol (1e-10 A, 10 uV) saved 16 % of the iterations but stopped bias_gen's
  Q1 on "timestep too small" at ss_hot, 105 C; the whole-loop bench's tolerances stay.

A point now costs about 1150 iterations against about 1960 (ngspice's rusage on a deck of each). The
same frequencies come out: on the circuit of commit 61fef33, run by hand at tt with the old and the
new bench, all 108 band points agree within -0.059 to +0.044 % (mean -0.012 %) and the 20 drift
points within -0.041 to -0.003 %. The band rows moved by at most 0.05 % of the control range
(vc_3g0_pct 55.93 and 55.98) against margins above 22 %, every overlap by at most 0.19 points,
f_3g5_ghz by 0.0007 GHz and the clock swing and edges not at all. The old bench took 778 s and the
new one 584 s on a machine near full load (8 to 9 of 8 cores busy) for the second run, so the wall
times understate the gain.

Runs of the final circuit by hand (`python3 benches/tuning.py --corner C`, machine at a load of 7 to
9): tt 597.6 s in 15 decks, ss_hot 1071.0 s in 22 decks, ff_cold 892.4 s in 16 decks. At ss_hot a
point costs about twice what it costs at tt, and six runs stopped on "timestep too small"
(bias_gen's Q1 and the ring's QB, about 0.5 ns after the kick) and were rerun with a smaller step.

Still open: about 5 minutes a run is not reached. At about 1150 iterations a point and 128
points a run is near 150,000 iterations; by estimate that is 5 to 6 minutes at the 2.3 ms an
iteration that an idle core gives on this deck, and 8 minutes or more under load and at ss_hot.
Fewer points or fewer devices a deck would be needed, and neither was taken here.
