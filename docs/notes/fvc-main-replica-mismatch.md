# fvc: main-to-replica mismatch over seeded samples

What failed (tt, 30 seeded samples of the kit's MOS and rppd mismatch): the main path's balance
error, the main path's mean current less the replica's over whole reference periods relative to
ifvc, has a sigma of 8.4% against the 2% of the design review (R-2; architecture, section 7). The mean
is -1.0% and the nominal circuit reads 0.0%, so the error is mostly random. A first run, before
bias_gen's core changed, read 6.0% and 0.5% on other draws of the same sizes; thirty samples leave
a sigma about 13% uncertain, and which devices the seeds reach changes with the circuit.

How it is measured. The bench holds vs at vdd/2, the replica's node at vs and the sinks' gate at
the value where the nominal replica draws no net current (0.382 V at tt, found by a secant search); bias_gen's core starts from its working point, since
one sample found no operating point from the default start.
Ref and div arrive aligned, as in lock. The servo would move the sinks' gate until the replica's
current is zero, and the main path's current moves with it alike, so to first order the difference
of the two currents is the main path's settled error.

Cause. The design review (R-2) puts it on the small sources and sinks (1u/1u and 2u/1u) and on the
minimum-length threshold inverters of the two one-shots. The bench does not split these terms.

Fix. Still open: the sources and sinks 8 to 16 times larger in area and larger threshold inverters,
as the design review (R-2) proposes. The figure stays a listed miss until that repair lands.
