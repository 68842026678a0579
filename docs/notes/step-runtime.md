# step: the settling run's maximum time step, and a corner's time against its budget

The settling run holds no 3.5 GHz waveform, so its time step is set by the pump side's own edges:
the reference, the detector's pulses, the filter phases and the FVC's one-shots. Three settling
runs at tt were made from the bench's own deck (benches/step.sp, through settle_deck and
settle_run of benches/step.py) with the same fit (lock at 0.4513 V, 47.9 MHz/V), the same start
(-0.6 ns, 800 ns from release to the 200 ps step, 320 ns after it) and only the maximum step
changed:

| Maximum step | Points a ns, hold / loop | Wall, s (1495 ns) | lock_offset_ps | drift_ps | Largest change against 15 ps after the step, ps | Same, whole run, ps |
|---|---|---|---|---|---|---|
| 15 ps | 73.6 / 79.6 | 2622 | 24.63 | -13.88 | | |
| 50 ps | 34.7 / 50.2 | 1950 | 24.57 | -13.83 | 0.77 | 1.9 |
| 100 ps | 27.2 / 45.5 | 1868 | 25.07 | -13.78 | 0.56 | 9.0 |

Both coarser steps move the lock offset and the trajectory after the step by under 2 ps, so the
bench keeps 100 ps. Its 9 ps difference lies in the pull-in, where the offset moves by 200 ps a
cycle, and is gone by the lock window. The gain from 50 to 100 ps is small (4 %) because the
edges, not the limit, set most steps.

The fit runs keep 15 ps, as every deck with the ring does, and drop to 10 ps when the ring's
self-heating model stops Newton. At tt the run at 0.430 V has stopped so at 15 ps in every run so
far and then ran at 10 ps; the attempt at 15 ps costs about 260 s of that run's 790 to 880 s.

## Time of a corner

The first bench took 5104 s at tt and 4655 s at ss_hot, three corners at once beside other jobs.
Its settling run held the loop for 360 to 480 ns while the bias started, stepped 1100 ns after
release and ran 240 ns after the step (about 1.7 us), and the variant, the pump and servo run and
the two fit runs waited for the bias in the same way.

What changed:

- The settling run, the variant and the pump and servo run start from an operating point with the
  supplies and enable on, where bias_gen is already at its working point (see the note on the
  operating point). Release comes 29 ns after t = 0. The bench compares icp_ref at t = 0 with its
  value at release. Both read 10.10 uA at tt, 9.429 uA at ss_hot and 10.71 uA at ff_cold.
- The FVC servo's three nodes are held at the pump and servo run's values until release, so the
  settling run no longer waits for the servo.
- The step comes once the loop has settled, in the same run. The control block pauses the
  transient every five reference cycles from 514 ns after release, reads the mean offset over the
  last two 100 ns windows with .meas, and steps the reference by altering the step time held by
  a source once the drift has stayed under 5 ps at two checks in a row, at the latest 1114 ns
  after release. The bench reads the step time from the log and checks that the source's edges
  move by 200 ps there. Two checks are needed because the drift can pass through zero: at ff_cold
  it read 9.0, 6.3, -3.2, -11.0 and -13.9 ps before it settled.
- 170 ns after the step (21 divided edges) instead of 240 ns.
- The pump and servo run gives the pump pairs first, while the servo settles, and ends 825 ns
  after t = 0 instead of about 1250 ns. In a run of 537 ns, vo still moved 3.2 mV (tt) and 5.1 mV
  (ff_cold) over the last eight cycles, beyond the bench's 3 mV, so the servo keeps 800 ns at
  every corner.
- The variant runs 64 cycles and 110 ns after release, 651 ns in all, beside the settling run.
- The model is checked and stepped in the same way, up to 2 us after release, in place of
  taking the settling run's step time. At ss_hot it had not settled at that time: its drift
  there read -15.5 ps, and error_pct read 15.7 % with its largest difference at the last edge
  compared. Stepped once settled (1143 ns), error_pct read 2.05 % at edge 9.

The checks run in one ngspice run with stop, alter and resume. ngspice logs "simulation
interrupted" at each pause, which the library's log scan reads as an error; the bench accepts that
line only right after the stop condition and doAnalyses' note. That note can repeat an earlier,
recovered non-convergence ("Too many iterations without convergence") instead of "pause
requested", as it did at the first pause of a test run at tt.

Measured with `python3 benches/step.py --corner CORNER`, the three corners at once with one run
at a time each (STEP_JOBS=1), beside three whole-loop runs of other benches: six to seven ngspice
runs on the 8 cores. Wall seconds, simulated ns in brackets:

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| fit run, low vctrl | 878 (300, 10 ps after the 15 ps attempt) | 415 (300) | 758 (300) |
| fit run, high vctrl | 543 (300) | 416 (300) | 761 (300) |
| pump, servo and receiver | 337 (825) | 338 (825) | 350 (825) |
| settling run | 1200 (793) | 1306 (913) | 1727 (1073) |
| variant | 635 (651) | 552 (651) | 554 (651) |
| model | 4 (913) | 6 (1313) | 4 (873) |
| bench, runs one at a time | 3600 | 3036 | 4156 |
| bench in CI, runs side by side (estimate) | 2084 | 1730 | 2494 |

The estimate for CI adds the longest run of each group that runs side by side (fits with the pump
run, then the settling run with the variant) and the model; it assumes the same load per run as
here. The settling run steps at 594 ns after release at tt, 714 ns at ss_hot and 874 ns at
ff_cold.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_offset_ps | 35.44 | -18.03 | 3.165 |
| drift_ps | 3.012 | 0.2202 | -4.196 |
| error_pct | 8.693 | 2.048 | 9.397 |
| error_edge | 21 | 9 | 21 |
| model drift before its step, ps | -3.561 | -0.322 | -2.195 |
| trim_release_offset_ps | 13.29 | 9.843 | 23.16 |

At tt and ff_cold the largest difference falls on the last edge compared. At tt the settling run
still moved by 3.0 ps and the model by -3.6 ps over 100 ns when each stepped, both inside the
5 ps margin, and the difference grows with that residual drift over the 170 ns, so a longer window
would read a larger error_pct there. At ss_hot the largest difference is in the first cycles after
the step.

Against the goal of about 35 minutes a corner in CI, ss_hot (1730 s) and tt (2084 s) fit and
ff_cold (2494 s) does not. At ff_cold both fit runs took 760 s, and the settling run stepped only
874 ns after release. Its drift fell from 9.0 to -13.9 ps between 514 and 674 ns after release
and came back under 5 ps at 834 ns. At tt the low fit run's failed attempt at 15 ps costs about
260 s. The fit runs with the ring are now the longest part before the settling run (415 to
880 s), and shortening them is the next step. Running the variant at tt only would not shorten
the longest path, as it runs beside the longer settling run, but it would take one run off CI's
load at two corners.

## Fit runs from the operating point

The fit runs ramped the supplies from 0 and waited for bias_gen, kicking the ring until 160 ns and
timing it to 300 ns. They now start, as the loop deck does, from the operating point with en high
and bias_gen's core nodes set to the loop deck's working point, kick the ring every 5 ns until
20 ns and time it to 100 ns (two windows of 4.2 reference cycles from 32.8 ns). The held guess is
the loop deck's held voltage at the corner. Measured with `python3 benches/step.py --corner tt`
(three runs side by side, load 7 to 9 on the 8 cores):

| Figure | before (300 ns fits) | now (100 ns fits) |
|---|---|---|
| fit runs, wall s | 758 and 761 at ff_cold, 543 and 878 at tt | 295 and 313 at tt |
| fit_vlock_v at tt | 0.5324 (ramped start) | 0.54927 (the loop deck held 0.5506) |
| fit_kv_mhz_per_v at tt | 48.2 | 46.08 |
| fit_drift_khz_per_100ns at tt | 28.4 | 26.9 |
| lock_offset_ps, drift_ps, error_pct at tt | 21.59, -2.96, 11.6 (sign-off run at d35655d) | 22.68, -2.16, 11.13 |
| bench at tt, s | 2914 (sign-off run at d35655d) | 1813 |

The lock voltage from the ramped start was 17 mV below the loop deck's because the bank's off
plates kept the ramp's charge (the tuning bench's note on the loop's frequency); from the operating
point the fit and the loop deck agree within 1.3 mV. The pump and servo run (405 s) is now the
longest run before the settling run (1402 s, stepped 954 ns after release).
