# vco_ring: a band chosen at -40 C runs out of range at 105 C at ss_hot

What failed: in the sign-off run on a clean clone at commit 07aa283 the tuning bench at ss_hot and
-40 C chose band 26 for 3.5 GHz at 52.9 % of the control range, and the same band at 105 C needed
83.6 % (own check drift_vc_3g5_pct, 20 to 80 %). 3.0 and 2.5 GHz needed 77.1 and 77.2 %. The
other corners stayed within 31 to 73 %.

Cause: the tuning path's repair for noise (design review R-4) cut Kv at 3.5 GHz from about
1.3 GHz/V to 0.82 to 1.02 GHz/V. The ring's frequency drift over -40 to 105 C is unchanged in
hertz, so it now spans about a quarter more of the control range.

Fix, not made yet: Kv and the band step chosen together (the tuning path's noise grows with Kv,
17.8 to 23.3 Hz/sqrt(Hz) now against 30, so Kv has about a quarter to spare), or a band rule that
leans towards the slower band when the search runs cold. Listed in signoff/pending.
