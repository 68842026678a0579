# loop: the whole transistor loop found no operating point with en high

What failed: the first whole-loop deck (every block of pll_core on transistors, en high from t = 0,
.ic on the filter's nodes) stopped at the operating point: dynamic gmin, true gmin and source
stepping all failed, and the log ended "Timestep too small; trouble with xcore.xbias.xq1"
(bias_gen's first core transistor). Each half of the loop found its point alone, and so did any
subset with one of ref_rx, pfd or dlf_phase added to the vcc blocks; all together did not. Options
tried and dropped: itl1, gminsteps/srcsteps (which also broke bias_gen alone), gmin 1e-10 and 1e-9,
rshunt 1e6..1e9, gear, and .nodeset from a converged subset. Self-heating off in bias_gen (the
5-terminal npn) did not help either.

Cause: the self-biased bias cores (two feedback loops with start-ups) plus some thousand floating
TSPC and latch nodes give Newton no path from its first guess; each part converges from a good
guess but the whole does not.

Fix: the bench starts the loop as the product starts: en low at the operating point (every bias
off, which converges at once), then en rises in 1 ns and the bias generator, ring and dividers
start. Until the loop is released the bench holds the filter's four nodes (vs, vctrl, Cc, Cf) at
the start voltage through ideal switches, in place of a .ic that would hold only at t = 0; a
pre-run with the reference held low finds where the divided clock's edges fall once everything has
started (after 420 ns), the reference's first edge is put there less ref_rx's delay, and the
switches open after the first cycle's phases. rshunt = 1e8 gives the TSPC nodes a DC path (the
divider helper's note on divm's operating point). Bench library: benches/lib/loop.py.

The start voltage and band per corner are the tuning bench's (band for 3.5 GHz at the corner's own
temperature, whose control voltage is nearest mid-range): tt band 24 at 0.536 V, ss_hot 105 C band
27 at 0.446 V, ff_cold -40 C band 20 at 0.570 V (python3 benches/tuning.py --corner C --temp T).
