# vco_ring: bank switches that never turned on

What failed: with the bank switch between the two bottom plates and nothing else on those nodes,
setting a bit changed nothing: the bottom plates sat at 0.95..1.26 V and the switch had no gate
drive.

Cause: the plates have no DC path but junction leakage and the thin-oxide gate current; with the
gate at 1.2 V the gate current wins and lifts both plates towards the gate.

Fix: a minimum nmos (0.15/0.13 um) from each bottom plate to vss, driven by the same gate: it holds
the plates at 0 V when the bit is on and adds about 0.1 fF when off. Largest voltage across any two terminals of a thin-oxide device in
the ring, by transient: 1.269 V (ff_cold, -40 C, band 0, vctrl = vdd: gate 1.26 V, plate -9 mV);
bottom plates of off bits swing -0.12..0.13 V (ff_cold, band 31).

Power-up (design review, R-5): with a bit off at power-up the plates followed the outputs up through
the capacitor (about 2.3 V) and leaked down only slowly, beyond the thin-oxide limit. A 1 Mohm rhigh
from each plate to vss was tried first: the kit's rhigh carries 0.09 fF/um2 and 0.025 fF/um to its
body, about 35 fF for 1 Mohm, which added to every off capacitance. Band 31 at vdd fell to
4.09 GHz at tt and 3.32 GHz at ss_hot, where 3.5 GHz was then out of reach (tuning bench). Each
plate now has a minimum thin nmos as a diode to vss (gate and drain on the plate), which needs no
switch and adds about 0.2 fF; the plate's swing of +/-0.13 V at speed stays below its threshold.
With vdd and vcc ramped from 0 in 1 us at ff_cold (-40 C, where the diode conducts least), band 31
(every plate off) and the ring held, the plates peaked at 0.31 to 0.40 V and stood at 0.17 to
0.24 V 2 us later (a deck run by hand, 13.6 s for 3 us).
