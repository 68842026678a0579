# tuning bench: ring tails above 1.6 V before the bias starts

What failed: once bias_gen's Q2 and Q4 had cascodes, the largest collector-emitter voltage in the
tuning bench's supply ramp (vdd and vcc from 0 in 2 ns, 20 ns simulated) moved into the ring, to the
latch tails: 1.863 V on xring.xqlt2 at tt, 1.836 V on xring.xqlt1 at ss_hot and 1.899 V on
xring.xqlt1 at ff_cold, against the npn13G2's 1.6 V (vce_ramp_max_v, `python3 benches/tuning.py
--corner C`).

Cause: bias_gen takes 170 to 290 ns to start (startup_ns of the bias bench), so through the whole
ramp deck the ring's ibias and its tails carry no current. The stage outputs then sit at vcc
behind their load resistors, the latch pair's emitters a small Vbe below, and the tail holds most
of that from collector to emitter while its base hangs on the unbiased ibias node. The same state
holds whenever vcc is up and en is low: an operating point of the tuning bench's deck with en at
0 V (band 31, the second divider as its input diode) puts 15 of its 59 npn above 1.6 V, the
highest outbuf's xqot1 to xqot6 at 1.927 V and the ring's latch tails at 1.872 V at
ff_cold (1.906 and 1.859 V at tt). That deck was run by hand from the bench's own deck text and
is not part of the bench.

Fix, first part: cascodes from one node at 0.68 vcc over every tail and tune mirror of the ring
(commit 57d15d1). The ring's devices then stay under 1.6 V, and the largest device in the ramp moved
to the CML dividers' follower tails and outbuf's tails: 1.635 to 2.099 V over the six tuning runs,
most on the second divider's xqfs1 (sign-off run on a clean clone at commit 07aa283). Neither the
bank nor bias_gen's start-up can reach it. The same cascodes from a vcc divider over the dividers'
and outbuf's tails are the fix to land next, with the running headroom at ss_hot (2.375 V) checked
by the divider and tuning benches. Until then the ramp figure stays a listed miss.
