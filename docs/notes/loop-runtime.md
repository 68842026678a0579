# loop: the whole transistor loop runs at 3 to 6.5 s a simulated ns, past CI's budget

What failed: the lock benches on the whole transistor loop (power at tt, cycles at every corner)
were to finish within about 45 and 40 minutes under CI's load. Measured with the first one-run
loop deck (benches/loop.sp, 15 ps maximum step, trap, KLU, chgtol 1e-16, supplies and en ramped
from 0 V), three runs at once while other jobs shared the 8 cores (load 5 to 7), they took 46 to 81
minutes:

| Run | Simulated | Wall | Wall a ns | Outcome |
|---|---|---|---|---|
| cycles, ff_cold (ten search windows, two releases) | 745 ns | 4842 s | 6.5 s | count_error 0, pull 139.8 and 74.5 ps |
| cycles, tt (ten windows, two releases) | 867 ns | 4649 s | 5.4 s | count_error 0, pull 81.9 and 77.4 ps |
| cycles, ss_hot (six windows, two releases) | 695 ns | 2759 s | 4.0 s | the bench failed its log check on a non-convergence message at the first stop; its own analysis, run again on the same data once the check accepted that message, gave count_error 0, pull 88.8 and 66.2 ps |
| power, tt (release at 343 ns) | 751 ns | 3674 s | 4.9 s | stopped, "timestep too small" |
| cycles, ss_hot, a later run | 376 ns | 1487 s | 4.0 s | stopped, "timestep too small" |

Cause: every device is evaluated at every time point. The deck has about 700 MOS of the kit's
PSP model and 70 npn with self-heating, and the 3.5 GHz ring holds the step near its 15 ps
maximum: about 87 points a ns while the filter is held and 105 to 110 after the release, when
the detector, pump, FVC and filter phases switch every cycle. CPU time a ns is close to the wall
time a ns here (3.2 s of CPU a ns for the first 290 ns at ss_hot). So the only large lever is
fewer simulated nanoseconds, and most of them were spent before the release: the bias generator
took 200 to 250 ns to start after en, and the FVC servo 200 to 290 ns more before it was held
(servo held at 455 to 537 ns).

Options measured on the same 150 ns start-up at ff_cold (one run each, the same load):

| Solver and charge tolerance | Wall | Divided period at 138 ns |
|---|---|---|
| Sparse, chgtol 1e-16 | 708 s | 8000 - 94.2 ps |
| KLU, chgtol 1e-16 | 607 s | 8000 - 94.2 ps (edges 13 to 19 ps from Sparse's) |
| KLU, default chgtol | 472 s | 8000 - 66.7 ps |

KLU is taken (14 % faster, the same divided clock). The default charge tolerance is 26 % faster
again but moves the ring's frequency by 0.35 % (the loop would take that up in vctrl) and met
"timestep too small" in two runs out of three (the timestep note), so chgtol 1e-16 stays.

## A shorter start

Three changes to the deck's start, each measured:

| Change | Measured |
|---|---|
| Start from the operating point with en high (the start's note), ring kicked from 1 ns | The first divided edge at 16 ns at tt, the divided period steady from the second; icc and idd as after the ramped start. The held vctrl moves (0.539 to 0.540 V at tt in place of 0.454 V) because the bank's off plates now start at 0 V. |
| Search first with the servo held, then free it, hold it again once settled | At tt the drift was met in the first window (71 ns); the free servo was held in the fifth (235 ns). |
| vr held at vs plus its own offset until the servo is free | With vr held at vs, vo fell by 12.4 mV in the first window after the servo's release at tt (vr's own offset -0.75 mV) and by 30 mV at ss_hot (offset -1.8 mV). With vr held at its offset, vo moved by 2.5 mV at tt. |

Windows with the servo free, at tt (vo in each window, start guesses 0.543 V, 0.383 V):

| Window | 2 | 3 | 4 | 5 |
|---|---|---|---|---|
| vo, V | 0.5405 | 0.5392 | 0.5385 | 0.5382 |

A start guess within about 0.5 mV of the servo's own vo lets the servo be held in the first window
after it is freed, about 112 ns after t = 0, as at ss_hot. At tt the servo's own value was not as
steady: from the held value of the run above (0.5382 V, held at 235 ns), a later run freed it at
112 ns (one correction of vctrl first, by -1 mV) and saw 0.5418 and 0.5417 V in its next two
windows, so it was held at 194 ns. The start guesses in the table of benches/lib/loop.py
are this deck's own held values at every corner. At ff_cold a first set was extrapolated from
the last three free windows of a run that was stopped before the servo settled (vo 0.5040, 0.5012,
0.4990 V, falling by about three quarters as much each window, towards about 0.492 V); from that
guess the servo rose to 0.4949, 0.4963 and 0.4966 V and was held at 194 ns, and the table has
these held values.

At ss_hot the free servo settles slowly: from 0.590 V it moved by -4.5, -4.4, -4.0 and -3.2 mV in
four windows, and a run from 0.515 V rose by 18.6, 16 and 11.9 mV in three (with one correction
of vs between them). With such a guess it would need ten or more windows at 0.5 mV.

The operating point with en high is not always found: at ss_hot it ended in NaN (the timestep
note) for three of eight sets of servo holds tried, and with a nodeset of eight bias_gen nodes taken
from a converged operating point of the same deck, it converged for all three failing sets, to the
same point (icc 7.149 mA).

## Settling in the power bench

The power bench now checks every 25 ns from 250 ns after the release and stops at the second
check in a row with a drift of at most 5 ps, bounded at 1100 ns (the lock settling note says why
a single check is not enough). A check costs only the control script's measures.

## Runs with the shorter start

Each run by its bench's command, three runs at once with other jobs (load 5 to 6), 15 ps maximum
step, trap:

| Run | Start guesses | Servo held | Simulated | Wall | Wall a ns | Outcome |
|---|---|---|---|---|---|---|
| cycles, tt | first estimates | 235 ns (fifth window) | 521 ns | 2998 s | 5.75 s | count_error 0, pull 67.7 and 74.3 ps |
| power, tt | first estimates | 235 ns | 845 ns (600 ns after the release) | 4997 s | 5.9 s | lock_offset_ps -27.97, drift_ps -4.42, total_mw 20.85 |
| cycles, ss_hot | from its own earlier windows | 112 ns (first free window) | 272.7 ns | 1284 s | 4.7 s | stopped, "timestep too small" 3.9 ns after the second release (the timestep note); the first ten cycles, read from its data by hand, counted 28 every cycle and pulled in 55.7 ps |
| cycles, ss_hot, again | its own held values | 112 ns | 280.7 ns | 1143 s | 4.1 s | stopped, "timestep too small" 11.9 ns after the second release; the first ten cycles, by hand, counted 28 every cycle and pulled in 56.4 ps |
| cycles, ff_cold, first | first estimates | not held by 235 ns (vo still moving 2.2 mV a window) | stopped by hand at 235 ns | about 2000 s | 8.5 s | none, stopped so that a run with better guesses could start |

Two runs with one release only (the reference 150 ps late; a wrapper outside the bench, to fit the
time left) tried the later guesses. At tt the servo was held at 194 ns and the loop released at
204 ns; its ten cycles counted 28 each and pulled in 92.8 ps, 296 ns in 1475 s (5.0 s a ns). At
ff_cold the servo was also held at 194 ns and the loop released at 204 ns; its ten cycles counted
28 each and pulled in 90.2 ps, 296 ns in 1892 s (6.4 s a ns). The cycles bench at ff_cold has no
result with both releases from this deck.

Points a ns: about 107 while held and 110 after the release at tt, 93 at ss_hot. The held phase
takes more points than the ramped start's 87 a ns; the cause was not looked for.

What is left at tt with the held values of these runs as guesses: the release at 112 to 204 ns,
then for cycles two times ten cycles and a new window between them (about 400 to 490 ns, some 38 to
47 minutes at 5.75 s a ns), and for power about 600 ns after the release (about 720 to 810 ns, some
70 to 80 minutes at 5.9 s a ns). The cycles bench comes near its 40
minutes; the power bench does not come near its 45, because the loop itself needs about 600 ns after
a 0.35 ns release before two checks in a row see it within 5 ps (the lock settling note).

Fix: the start from the operating point and the servo's order save about 230 ns at tt before the
release (released at 245 ns against 471 ns), and a guess at the servo's own values saves up to
about 120 ns more. The 5 ps comparison (make loop-5ps) has not been run: at about three times the
points a ns it would take several hours.

History: the first whole-loop deck took 4.7 s of CPU a ns with a 5 ps step (85 s for 20 ns at
tt), which set the 15 ps step (about 19 points a 3.5 GHz cycle; the ring's frequency error from
the coarser step is taken up by the loop as a small shift of vctrl).
