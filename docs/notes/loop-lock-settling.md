# loop: the whole transistor loop at tt had not settled within the run

What failed: in the first sign-off run (the CI clone of this session, bench power at tt, 500 ns
after release) the loop read fdiv 125.1 MHz and a mean ref-to-div offset of 126 ps over the last
200 ns, so the power bench refused its figure (20.66 mW). plots/lock.png shows the run: at release
(292 ns) the divided edge led the reference by 0.83 ns; the loop pulled in (crossing zero at about
420 ns, overshooting to +243 ps at 520 ns) and was still settling at the end (84 ps at 773 ns,
falling about 20 ps every 32 ns), with vctrl moving from the held 0.448 V to 0.457 V.

Cause: the reference was aligned on the divided edges of the open-loop pre-run (ring, dividers and
bias alone), and those fell about 0.9 ns from the whole loop's own edges at the release: the two
decks are not the same circuit during the start (the pump's, FVC's and filter's loads on bias_gen
and the supplies' start), so the phase error accumulated over 280 ns of start-up differs. The slow
tail after the pull-in is the filter's integral path (the 435 kHz zero).

Fix (next): align on the whole loop's own edges (a pre-run of the whole deck, held, which costs
another start-up of the whole loop; or hold the reference's phase to the divided clock through the
release by a bench-side phase capture), then read lock after the pull-in. Until then the power and
closed_loop_lock rows stand on signoff/pending with these figures.
