# divider: cml2cmos counted wrong when its delay is a whole input period

What failed: the project's tests on a clean clone at commit dea7446 gave c2c_ok = 0 at ss_hot and
-40 C, with the ring on band 31 at 6.69 GHz. The chain itself divided correctly. Its deck, run
again by hand with the waveform kept, had exactly one rising edge of the second /2 in every
cml2cmos period after the first, but the bench counted 0 and then 2 in the first two intervals.

Cause: at that corner cml2cmos's delay is within a picosecond of one period of its 1.67 GHz input,
so the bench's intervals (from one output edge to the next) began at an input edge. Whether that
edge fell in the first or the second interval followed the solver's time points, not the circuit.

Fix: the edge count now takes its intervals half an input period away from the input edges, at
the stage's median delay. The same kept waveform then gives 1 for both /2 stages and cml2cmos, and
the project's tests check that a missed or an extra output edge still fails.
