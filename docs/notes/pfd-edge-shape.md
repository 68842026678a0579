# pfd: dn 5 ps wider than up at ss_hot

What failed: with ref from ref_rx and div from divm's buffer aligned at vdd/2 on the detector's pins,
dn was 5.3 ps wider than up at ss_hot (benches/pfd.py, mismatch_ps), against at most 5 ps (the
design review's R-14). Up rose 6.1 ps after dn and both fell together.

Cause: the two edges cross vdd/2 together but differ in shape. Div from the kit's buf_16 rises in
44 ps (10 to 90 %), ref from ref_rx in 59 ps, with most of the difference in its upper half. A
flip-flop's clock pulls qb down through a stack of three nmos, so it fires near the top of the edge,
where ref is late. Clocking both flip-flops from ref gave up and dn within 1.6 ps, so the detector
itself is matched.

Tried: an inverter pair (inv_1, inv_2), a buf_2 and a buf_4 at each input left the mismatch at -5.2
to -5.7 ps at ss_hot, as a plain gate also switches late in a slow tail.

Fix: each input goes through two skewed inverters inside the detector. The first (nmos 3u, pmos
0.3u) switches low in the edge, where the two edges have the same shape, and the second (nmos 0.5u,
pmos 4u) answers its falling output quickly. In a deck of the detector with the bench's loads the
mismatch at ss_hot went to -2.6 ps with a 2u/0.5u first stage and to -1.1 ps with 3u/0.3u. The
stages add about 50 ps to the detector's delay (pfd_delay_ps), which the loop does not see as
a phase offset because both inputs have them.

With it the bench (`python3 benches/pfd.py --corner C`) printed mismatch_ps = -0.60 at tt, -1.40
at ss_hot and 0.30 at ff_cold, and lock_offset_ps = 0.6, 1.4 and -0.3. Thirty seeded samples at tt
gave a mean of 1.58 ps and a sigma of 6.42 ps.
