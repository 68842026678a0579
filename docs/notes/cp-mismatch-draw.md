# cp: random up/dn mismatch above 2 % in a later draw

What failed: the cp bench's 30 seeded samples at tt gave a sigma of 2.59 % in the project's tests on
a clean clone at commit da46570, against the 2 % of design review R-2. The same pump gave 1.94 % at
commit d35655d.

Cause, not yet separated: the pump's devices did not change between the two commits, but the
bench's bias_gen gained devices (the i_ctl sink and its load, the hv cascodes on Q2 and Q4). The
kit's mismatch sections draw for every device in turn, so a seed no longer gives the pump the same
sample, and 30 samples estimate a sigma only to about 13 %. Two draws of 1.94 and 2.59 % put the
pump's own sigma near the limit either way. The FVC's bench moved the same way (8.41 to 6.36 %).

Fix to try: the sink and source pairs larger again (the sink pair 8u/1u, the source pair
10.5u/0.875u now), with the replica servo's margin checked after. Listed in signoff/pending as
own/cp.mismatch_sigma_pct@tt.
