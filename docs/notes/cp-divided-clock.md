# cp: the pulse pair's div from a second receiver, and the pair runs' cost

What failed: the cp bench's pulse-pair runs drove div from a second 50 ohm source through a second
ref_rx, so div had ref's edge and not the one the detector sees in the loop (the design review's
R-9). Each of the three runs also cost 95 to 160 s, and the bench 8 to 10 minutes a corner.

Cause of the cost: with divm and cml2cmos in the deck and the 10 Gohm shunt of the pump's other
decks, the operating point failed dynamic gmin, true gmin and source stepping (cml2cmos's latch
starts with equal inputs) and took about 40 s before the transient. The pair was the second after
release, 23 ns from the first edge, with a 5 ps maximum step.

Fix: div comes from divm at M = 7 behind cml2cmos, clocked by the second cml_div2's outputs as in
the pfd bench, with ref from one source through ref_rx. A short run finds div's first edge and puts
ref's source on it. The pair decks use the lock benches' 100 Mohm shunt, with which the operating
point converges by dynamic gmin in about 5 s, a 10 ps step, and the first pair after release,
15 ns from the first edge. Ref moves 2 to 3 ps against div between the short run and the pair
(div's first period and the detector's load), so each pair run measures the two edges at the pins
and takes the pump current times that lag off the pair's charge (gain one near lock). A run fails
when they are more than 5 ps apart.

With these decks `python3 benches/cp.py --corner C` printed the following. Before the change the
pair's charge at vs = 0.5 vdd was -0.718 fC at tt and -0.993 fC at ss_hot; the detector and the
edge into it changed together, so the two sets are not one comparison.

| Corner | pair_align_ps | pair_q_fc | pair_offset_ps | pair_offset_ps_worst | time_s |
| --- | --- | --- | --- | --- | --- |
| tt | 1.00 | -0.975 | -12.83 | 30.98 | 484.9 |
| ss_hot | 1.10 | -1.237 | -17.82 | 32.31 | 360.6 |
| ff_cold | 0.50 | -0.028 | -0.33 | 32.82 | 363.9 |

A pair run now takes 66 to 84 s and the short run 29 to 41 s. At tt the 30 mismatch samples take
about 160 s of the total (about 5 s each, 2 s of it reading the kit's mismatch sections), so the
bench is near 6 minutes at ss_hot and ff_cold and 8 at tt, not the 4 it should be.
