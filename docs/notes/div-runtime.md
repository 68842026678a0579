# div: the divider bench's run time against CI's budget

What failed: the divider bench took 8 to 12 minutes a corner against 3 to 4 minutes a corner in CI.
python3 benches/divider.py on a work tree at commit b79d66c, its three corners at once, took 617.5
s at tt and 575.7 s at ss_hot, and at ff_cold it failed at 105 C after 419.4 s (the failing
operating point takes 114 s in a deck of its own).

Cause: each temperature end runs the oscillator alone for the ring's fastest frequency (6 to 12 s)
and then the chain at that frequency with 25 steps a ring period. The chain holds four windows of
four divided periods, one divided period after each later write of M, so 412 ring periods (52 ns at
7.96 GHz), after a 10 ns settle. Its time points are set by the step limit, and the device loads
take 84 % of the CPU time (rusage of the ff_cold deck at 105 C, 11.7 of 13.9 s for 3 ns, about 4
Newton iterations a point).

Fix: the settle is 3 ns. From the operating point the ring reaches its full swing within 0.25 ns of
the kick and its frequency holds within 0.03 % over the first 12 ns (ff_cold, 105 C). The first
window opens at 3 ns, about one divided period at M = 7 (2.9 to 4.7 ns over the corners), and a
cycle that divm had not yet settled into would show there as a count other than 7. At ff_cold the
operating point no longer fails (notes: the chain on the ring's fastest band).

| Corner | Time before | Time now | Chain at -40 C | Chain at 105 C |
|---|---|---|---|---|
| tt | 617.5 s | 511.0 s | 54.7 ns, 266 s | 60.6 ns, 222 s |
| ss_hot | 575.7 s | 585.4 s | 64.9 ns, 316 s | 72.2 ns, 240 s |
| ff_cold | failed at 105 C | 590.6 s | 45.6 ns, 329 s | 50.3 ns, 234 s |

The times now are from python3 benches/divider.py --corner C, one run at a time beside other jobs
(load 6 to 9 on 8 cores). Before, the chains ran 61.7 ns in 348 s and 67.6 ns in 251 s at tt, and
71.9 ns in 330 s and 79.2 ns in 225 s at ss_hot. The simulated time fell by a tenth, and the wall
time at ss_hot did not, under a different load.

The bench stays above its budget because the windows themselves are about nine tenths of what it
simulates. Cutting them further means counting fewer divided periods at each M, fewer steps a ring
period, or one temperature end, each a weaker check than the one asked for.
