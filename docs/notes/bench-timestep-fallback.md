# Block benches: "timestep too small" at ss_hot after the block repairs

What failed: on a clean clone at commit 7c94ce9 the project's tests stopped two block benches at
ss_hot on "timestep too small". The dlf_phase bench stopped 36.2 ns into its first pass with
trouble at vcc's branch, and the second oscillator run of the vco_noise bench (band 16) stopped at
2.3 ns in the ring's xqb. Both benches had run through at ss_hot before the pump's sink pair, the
FVC and the CML tails' cascodes changed, and neither block they measure had changed.

Cause: the same numerical stop as in the whole loop and the tuning bench (notes: loop timestep,
tuning trap stop). The kit's self-heating npn meets a NaN in its temperature limiting where the
steps happen to fall, so any change in the deck moves the stop or removes it. The circuit is in an
ordinary state at the stop.

Fix: coedra.ngspice takes fallback decks for such a stop, and these two benches give two: the same
deck with a 0.8 times smaller maximum step, then that deck with gear. A stop on the last one, or
any other error, still fails the bench. At commit 7c94ce9 plus this change, `python3
benches/dlf_phase.py --corner ss_hot` and `python3 benches/vco_noise.py --corner ss_hot` each ran
through on their first fallback, with every own check met (order_ok 1, p2_end_ns 7.074;
fnoise_hz 21.6 to 23.3 Hz/sqrt(Hz), ictl_settle_err_pct -0.75).
