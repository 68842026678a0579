# logic bench: a repeating PWL reference put wrong points into the loop

What failed: in the first run of the logic bench, the leakage sweep lost lock when the divided edge
led the reference by about 100 ps, and the lock detector's windows counted 62 divided edges in
64 reference cycles. The loop itself was sound: the reference had spurious falling edges about
4 ns apart. The reference was one PWL source with `r=` (one period, repeated); at some time points
that the solver placed exactly on a period boundary, the source returned the high level (1.2 V)
in the low phase, for a single point.

Fix: each reference (before and after the host's stimulus) is the sum of two PULSE sources of
25 ps edges, 25 ps apart, with amplitudes vdd/2 + 1 mV and vdd/2 - 1 mV: the sum's mid-swing
crossing is a breakpoint on both edges, and PULSE finds its place in the period without a
repeated table. The bridge now sees every reference edge 1.04 ps after its crossing (its own
1 ps delay). With the fix the sweep reaches -156 and +156 ps and holds lock.

A full PWL table of every edge avoids the repeat too, but costs about 3 s of CPU a source for a
30 us run here.
