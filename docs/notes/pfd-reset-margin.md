# pfd: no margin on the reset pulse at ss_hot

What failed: the detector's pulses in lock were 294.7 ps (up) and 300.0 ps (dn) wide at ss_hot and
about 165 ps at ff_cold, against at most 300 ps at ss_hot and at least 150 ps at every corner (the
design review's R-14). Neither end had margin.

Cause: the gates set nearly all of the pulse. At ss_hot the a21oi_2 took 122 ps from qu to rbd, the
rppd 29 ps, the flip-flop's reset pmos 92 ps and its output inverter 68 ps. Only the rppd part moves
about 1.25x from ff_cold to ss_hot, the rest about 1.9x, so the pulse spread 1.80x over the
corners against the 2.0x that the window allows. A shorter rppd moves both ends alike (one square
less took 4.6 ps at ss_hot and 3.7 ps at ff_cold).

Fix: the reset glue is now the pfd's own transistors. Two nmos stacks of 1.5u in opposite order pull
rbd down when qu and qd are high (so that qu and qd see the same load), 1u pulls it down while en
is low, and the pull-up is 2u. The rppd grew from 3 to 6 um (about 3.3 kohm). The pulse now
spreads about 1.65x. On the way, one 3u stack with a 4 um rppd gave 237 and 240 ps at ss_hot and
142 ps at ff_cold in a deck of the detector with the bench's loads.

| Corner | up_w_ps | dn_w_ps |
| --- | --- | --- |
| tt | 209.4 | 210.0 |
| ss_hot | 271.4 | 272.8 |
| ff_cold | 165.3 | 165.0 |

These are from `python3 benches/pfd.py --corner C` with the skewed input stages of the note on
the inputs' edge shape. The pulse now has 27 ps of margin at ss_hot and 15 ps at ff_cold.
