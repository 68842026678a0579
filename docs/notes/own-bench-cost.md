# divider, preset, pfd, dlf_phase: CPU time against CI's budget

What failed: the four benches took 1752 CPU-s at their three corners (29.2 CPU-minutes, python3
benches/NAME.py --corner C at commit 4ae63db, cpu_s), against about 25 in architecture section 7.

Cause: every deck found its operating point by gmin stepping (about 2 s, 1500 iterations, where a
near solution converges in 14), 30 times over in pfd's mismatch samples. pfd's first pass took the div
edge nearest ref's, at tt and ss_hot div's first edge of all, about 1 ps off its period, so the run
that placed ref on it came out 1.1 ps off and ran again. The rest is the transients that the checks read.

Fix: a deck after the first of the same circuit (sources alike at time 0) gets .nodeset lines of
every node from the first one's initial transient solution; pfd takes div's first edge inside the
measured cycle's window, its mismatch samples release run at 0.2 ns, not 1 ns, and stop 1 ns after
the edges, not 1.5 ns, dlf_phase's first pass ends half a cycle after ref's edge, and the divider's
windows after a write hold the mixed cycle and three of the new M instead of a whole divided period
and four. Figures are as before but pfd at tt (mismatch_ps -0.60 to -0.80, the edges' .meas values
are printed to 0.1 ps) and the divider's duty (0.01 to 0.03 points).

| Bench | tt, before / now | ss_hot | ff_cold |
|---|---|---|---|
| divider | 222.5 / 218.9 | 221.4 / 212.9 | 224.6 / 217.2 |
| preset | 141.5 / 139.0 | 138.1 / 147.4 | 164.8 / 154.8 |
| pfd | 202.5 / 146.4 | 80.8 / 65.1 | 58.3 / 62.4 |
| dlf_phase | 101.6 / 103.3 | 95.2 / 109.7 | 100.8 / 108.7 |

cpu_s of python3 benches/NAME.py --corner C at 4ae63db and at e41b2b2, two runs at a time beside
other jobs (load 7 to 8 on 8 cores): 1752 s before, 1686 s now. CPU time itself moves by up to 15 %
with the load; runs of both commits side by side gave dlf_phase at tt 117.6 / 108.1 s, pfd at
ff_cold 68.5 / 61.7 s and preset at tt 167.9 / 161.7 s.

Hazards:
- At 105 C the nodesets do not shorten the operating point ("temperature limiting function
  received NaN" in the first iteration, then gmin stepping as before); they save time at -40 and
  27 C only. A latch whose state differs between two decks at time 0 would be steered to the
  first deck's state: none does here (run low and preset high at time 0 in every deck).
- The divider's windows assume divm takes a new M in the first cycle that begins one clk period
  after the write. A divm that registers M one cycle later fails the count, not passes it.

Tried and not kept: a 20 ps maximum step in preset's step deck (its figures move: dstep_mv 1.013 to
1.004, vctrl_offset_mv -0.1794 to -0.1827, 9 % less CPU). The divider chain's steps are set by the
truncation error, not its maximum step (8 ps against 5.15 ps: 2521 against 2646 accepted points in
12 ns, more rejected, no faster).

What remains is simulated time the checks read: the divider's two chains (COUNT periods at each M on
the fastest band at both temperature ends, about 100 s of CPU each), preset's step deck (128 ns at
reltol 1e-4, about 105 s, vpre rings for 70 ns after the release) and dlf_phase's ten offset cycles.
