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
