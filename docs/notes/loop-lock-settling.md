# loop: the whole transistor loop at tt rings slowly after the release

What failed: the power bench at tt released the loop from a found held state with the divided edge
351 ps late (the one-run loop deck, release at 343 ns, trim 16, band 24, held vctrl 0.454 V). The
offset crossed zero 148 ns after the release, overshot to -54 ps at 230 ns and came back to +29 ps
at 404 ns: a ring of about 350 ns period that decays by about half each half period. Over the last
200 ns before the run stopped (it met "timestep too small" 408 ns after the release) the mean offset
was about -10 ps but the drift between the two 100 ns halves was about +50 ps, so the loop was not
settled and the bench gave no figure. The FVC servo's vo swung with the loop, from 0.51 V up to 0.63
V and down to 0.44 V.

Cause, in two parts. The FVC servo keeps vr at vs through Cint, so every move of vs moves vo, and
through vsrv the sink current. By the circuit's connections vs rising raises vo, which lowers the
current through MPC, vsrv and the sink, and so adds charge into vs: feedback of the wrong sign
riding on the main loop (the run shows vo rising with vctrl). A run of the same deck with the
servo's bench hold left closed after the release (a diagnostic, by hand) overshot only to -23 ps,
crossed zero at 180 ns, and was at +7 ps and rising 388 ns after the release (drift over its last
200 ns +17 ps). So even without the servo the loop has a slow tail, the integral path through Cc
(its zero near 435 kHz, a time constant near 370 ns), and needs about 600 ns after a 0.35 ns release
to come within the 10 ps drift limit.

A later run with the servo's hold also left closed after the release (release at 471 ns, vctrl held
at 0.454 V from the ramped start) shows why the settling test must not be met once only. The offset
went from +332 ps to a low of about -25 ps at 220 ns and was still rising through -3 ps at 364 ns.
The drift between the last two 100 ns windows passed through zero, at +0.4 ps, 368 ns after the
release, while the mean of the last window was -12 ps and moving, and it was back at +14.4 ps at
400 ns.

The power bench from the start at the operating point (release at 245 ns with +350 ps, servo
free after the release as in the product) swung further. The mean of the last 100 ns window and
the drift between the last two, at each check (`python3 benches/power.py --corner tt`):

| After the release, ns | 250 | 275 | 300 | 325 | 350 | 400 | 450 | 500 | 525 | 550 | 575 | 600 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mean, ps | -100.3 | -109.7 | -105.4 | -94.6 | -81.0 | -53.7 | -36.7 | -26.6 | -25.4 | -26.3 | -28.2 | -29.6 |
| drift, ps | -212.0 | -147.7 | -82.6 | -19.2 | +19.4 | +51.7 | +44.3 | +27.1 | +19.3 | +10.5 | +2.1 | -3.0 |

Near 340 ns the drift passed through zero while the mean was near -88 ps, inside the row's 100 ps:
a single check landing there would have called the loop locked at the bottom of its swing. The run
stopped at the second check in a row within 5 ps, 600 ns after the release; the bench's own figures
over the last 200 ns are lock_offset_ps -27.97 and drift_ps -4.42, with the mean still creeping
by about -1.4 ps every 25 ns.

Fix: for the bench, the power run is judged every 25 ns from 250 ns after the release, and stops
once the drift of the last two 100 ns windows is at most 5 ps at two checks in a row, bounded at
1100 ns after the release (the runtime note has the times). That run takes about 85 minutes when eight runs share the machine, past CI's 60, so in CI the bench is bounded at 250 ns after the release and reports the loop unsettled (signoff/pending lists power, lock_tt and lock_tt_settled), and `make lock-tt` runs the same deck to 1100 ns. For the design, the servo's coupling to vs is open: it could be broken, for instance, by a replica node held
at vs by a follower rather than through the integrator's own capacitor, or a servo slow enough that
the loop's motion of vs stays outside its band. The first cut's run (0.83 ns start, 126 ps mean
after 500 ns) is replaced by these figures.

After the FVC's repair the servo's coupling no longer shapes the tail. A run with the replica's
capacitor returned to vs, which cuts the coupling from 7.7 to about 1, stood where the loop without
that change stood at 250 ns (-25.0 against -28.7 ps, drift -196.5 against -196.3 ps), and its mean
follows a model of the loop without the servo within about 6 ps. The tail is the type-II loop's
own, and the bench's rule cannot be met by about 300 ns from this start inside the bandwidth row
(notes: loop settling tail).
