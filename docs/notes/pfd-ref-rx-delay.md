# pfd: ref_rx delay over budget at ss_hot

What failed: the first ref_rx (inverters 1u/2.5u then 3u/7.5u) took 172 ps from its input pin to
ref at ss_hot, loaded by the pfd, dlf_phase and 40 fF; budget 150 ps.

Cause: the second inverter drove about 65 fF at a fanout near 6, and the first one saw a 100 ps
input edge, which by itself adds about half its transition to the delay at ss_hot.

Fix: 3u/7.5u then 8u/20u (input about 15 fF, under 1 ps on the 50 ohm source). benches/pfd.py
measures it with a pfd's ref input and 40 fF on ref: 134.5 ps at ss_hot, 103.5 ps at tt,
83.8 ps at ff_cold. The margin at ss_hot is small; most of what is left is the input edge.
