# dlf_phase: the bench's run time against CI's budget

What failed: the dlf_phase bench took about 5 minutes a corner (304.4 s at tt, python3
benches/dlf_phase.py --corner tt on a work tree at commit b79d66c, beside other benches), against 3
to 4 minutes a corner in CI.

Cause: both decks run the detector, divm, the filter phases, the pump's switch inputs and the
filter with a 10 ps maximum step, at about 2 s of CPU a simulated ns under load. The first pass ran
44 ns to find div's edge at ref's fifth edge, and div's edges settle to within 0.4 ps of their
period by the third (8.1765, 16.1774, 24.1779, 32.1782 ns at tt). The second pass held run for two
reference cycles and measured the zero offset twice.

Fix: the first pass takes div's edge at ref's third edge (28 ns), the second holds run for one
cycle and runs the zero offset once before its measured cycle, as every other offset (99 ns at tt
against 115 ns). Every figure at tt is as before but pt_end_ns, 1.881 against 1.880 ns with the
first pass alone shortened and 1.880 ns with both changes.

| Corner | Time before | Time now | p2_end_ns | order_ok | overlap_updn_ok |
|---|---|---|---|---|---|
| tt | 304.4 s | 250.0 s | 5.315 | 1 | 1 |
| ss_hot | no finished run | 270.8 s | 7.053 | 1 | 1 |
| ff_cold | no finished run | 288.2 s | 4.032 | 1 | 1 |

The times now are from python3 benches/dlf_phase.py --corner C, one run at a time beside other jobs
(load 6 to 9 on 8 cores). About a fifth of each is the first pass (53 to 64 s).
