# vco_ctl and the tune mirror: a quieter tuning path that lost its tuning range

What failed: the tuning path's frequency noise is about 83 Hz/sqrt(Hz) at tt against the
30 Hz/sqrt(Hz) of its budget (architecture, section 7). A redesign met the budget in its own
noise bench but took the ring's tuning range away in the tuning bench, so it was taken out again.

The redesign had four parts, each for a measured contributor (vctrl-referred, tt, 1 MHz):

| Change | Contributor it removed |
|---|---|
| tail from bias_gen's i_ctl through 10 Mohm and 2 pF, the filter shorted for 3 us after enable | bias_gen's core flicker, 160 to 260 nV/sqrt(Hz) through an unfiltered i_ctl |
| tail 24 x i_ctl with 1.2 kohm source resistors and a 160u/1u pair | MT and RS, relative noise halved |
| ring's tune mirror 1:1 (QT and QV Nx = 1, RT = RV = 1.2 kohm) | RT multiplied by the x4 mirror, 32 nV/sqrt(Hz) |
| vref from 2 x 160 kohm rhigh and 38 pF | the divider's thermal noise |

Its noise bench (a .noise of bias_gen's i_ctl path, vco_ctl and one stage's tune mirror at the
3.5 GHz band, KLU off) gave 19.1, 23.2 and 17.8 Hz/sqrt(Hz) at 1 MHz at tt, ss_hot and ff_cold,
and the tuning current within 0.63% of final at the band search's first count.

In the tuning bench with every bias from bias_gen and both dividers on i_div
(`python3 benches/tuning.py --corner tt` on the redesign), band 24 ran from 4.25 to 4.41 GHz over
0.24 to 0.96 V: a Kv of about 0.2 GHz/V where the plan needs about 1 GHz/V, the band overlap fell to
0%, and the whole loop at ss_hot ran 13% fast at band 26 and 0.606 V (3.96 GHz from the tuning
bench's loop start). The redesign's own band figures had been taken on a deck whose bias_gen
outputs other than i_ctl were left open, which is the first thing to check.

Fix: not landed. vco_ctl keeps its resistor-set tail and the ring its x4 mirror, so the band rows
and the lock benches stand as before; the noise miss stays listed. Next: the redesign re-run in the
tuning bench with the loop's loads, its tail current and Kv read at each step, and the noise bench
added with it.
