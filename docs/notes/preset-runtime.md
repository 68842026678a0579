# preset: the bench's run time against CI's budget

What failed: the preset bench took about 7 minutes a corner (409.9 s at tt, python3
benches/preset.py --corner tt on a work tree at commit d35655d, beside other benches), against 3 to
4 minutes a corner in CI. Its decks took 25 s (preset, 4.5 us), 77 s (the first pass of the step
deck, 37 ns), 286 s (the step deck, 128 ns) and 22 s (leakage, 1.35 us).

Cause: the step deck runs the detector, divm, the filter phases and the filter with a 10 ps maximum
step and reltol 1e-4, at about 2.1 s of CPU a simulated ns under load, and it needs most of its 128
ns. After the preset release at 20 ns vpre rises and rings about its value for some 70 ns (at ref's
edges at tt, 603.53 mV at 24 ns, 601.82 mV at 48 ns, 602.33 mV at 80 ns and 602.19 mV from 104 ns),
and vctrl's offset and the packet's step are read against it in the cycles after 104 ns.

Fix: the first pass takes div's edge at ref's third edge (21 ns). In this deck div's edges have
settled to within 0.1 ps of their period by the second (8.1769, 16.1778, 24.1779 ns at tt). The
figures at tt are unchanged but ripple_mv, 5.327 against 5.328.

Tried and not kept: preset released with run at 1 ns and the packet 19 ns earlier (109 ns). The run
took 373.8 s against 352.9 s for the deck kept, under a different load, and vctrl_offset_mv moved
from -0.1795 to -0.1746 and fund_uv from 244.5 to 243.2.

| Corner | Time before | Time now | preset_err_mv | preset_settle_ns | leak_na |
|---|---|---|---|---|---|
| tt | 409.9 s | 394.4 s, 352.9 s in an earlier run | 2.085 | 637.2 | 0.3918 |
| ss_hot | no run of this deck | 360.9 s | 0.9333 | 850.8 | 4.018 |
| ff_cold | no run of this deck | 450.8 s | 3.538 | 483.4 | 1.083 |

The times now are from python3 benches/preset.py --corner C, one run at a time beside other jobs
(load 6 to 9 on 8 cores). The step deck is still three quarters of each, so the bench stays near 6
minutes a corner. A shorter step deck needs vpre to settle sooner after the release, which is the
bias generator's buffer, not the bench.
