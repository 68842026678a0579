# pfd: width mismatch from divm's slow edge

What failed: with div from the real divm (clocked through cml2cmos) and ref through ref_rx, and
the two aligned at vdd/2 on the detector's pins, up was wider than dn by 43.8 ps at tt and 29.0 ps
at ff_cold (benches/pfd.py, mismatch_ps), against at most 5 ps (the design review's R-14). At
ss_hot up grew past 300 ps for the same reason. With equal input edges the same detector is
within 1 ps.

Cause: divm's output inverter (1u/2u) drives the detector, dlf_phase, the fvc and the logic, so
div rises in about 190 to 250 ps (10 to 90 %) at ss_hot, against about 60 ps for ref from ref_rx.
A flip-flop's clock-to-q delay grows with its clock edge, so the ref flip-flop sets 60 to 65 ps
before the div flip-flop at ss_hot, and both reset together. In a closed loop this is a static
phase offset (lock_offset_ps: div leads ref by that much when up and dn are equal). Thirty
seeded mismatch samples at tt gave a mean of 45.0 ps and a sigma of 6.0 ps; part of that sigma
is threshold mismatch read through the same slow edge.

Tried: an inverter pair (inv_1, then inv_2) at each of the detector's inputs took its clock load
off div but left 59 ps at ss_hot, because div's own edge stays slow at the first inverter.
A hand deck at ss_hot with the kit's buf_4 between divm and div left 21.6 ps, with buf_16 3.0 ps
(each less its input offset).

Fix, outside the detector: divm now drives div through the kit's sg13g2_buf_16. With it the
pfd bench gives up and dn within 5 ps of each other at every corner.

| Corner | up_w_ps | dn_w_ps | mismatch_ps | lock_offset_ps |
| --- | --- | --- | --- | --- |
| tt | 217.2 | 220.0 | -2.80 | 2.9 |
| ss_hot | 295.1 | 300.0 | -4.90 | 4.9 |
| ff_cold | 164.9 | 167.3 | -2.40 | 2.4 |

At ss_hot dn is at the review's 300 ps bound and the mismatch 0.1 ps inside its 5 ps bound, so
neither has margin there.
