# vco_ring: bank switches that never turned on

What failed: with the bank switch between the two bottom plates and nothing else on those nodes,
setting a bit changed nothing: the bottom plates sat at 0.95..1.26 V and the switch had no gate
drive.

Cause: the plates have no DC path but junction leakage and the thin-oxide gate current; with the
gate at 1.2 V the gate current wins and lifts both plates towards the gate.

Fix: a minimum nmos (0.15/0.13 um) from each bottom plate to vss, driven by the same gate: it holds
the plates at 0 V when the bit is on and adds about 0.1 fF when off. Largest voltage across any two
terminals of a thin-oxide device in the ring, by transient: 1.269 V (ff_cold, -40 C, band 0, vctrl =
vdd: gate 1.26 V, plate -9 mV); bottom plates of off bits swing -0.12..0.13 V (ff_cold, band 31).

Power-up (design review, R-5): with a bit off at power-up the plates followed the outputs up through
the capacitor (about 2.3 V) and leaked down only slowly, beyond the thin-oxide limit. A 1 Mohm rhigh
from each plate to vss was tried first: the kit's rhigh carries 0.09 fF/um2 and 0.025 fF/um to its
body, about 35 fF for 1 Mohm, which added to every off capacitance. Band 31 at vdd fell to
4.09 GHz at tt and 3.32 GHz at ss_hot, where 3.5 GHz was then out of reach (tuning bench). Each
plate then got a minimum thin nmos as a diode to vss (gate and drain on the plate), which needs no
switch and adds about 0.2 fF; the plate's swing of +/-0.13 V at speed stays below its threshold.
With vdd and vcc ramped from 0 in 1 us at ff_cold (-40 C, where the diode conducts least), band 31
(every plate off) and the ring held, the plates peaked at 0.31 to 0.40 V and stood at 0.17 to
0.24 V 2 us later (a deck run by hand, 13.6 s for 3 us).

## The 2 ns ramp

What failed: the tuning bench ramps vdd and vcc from 0 in 2 ns with bands 24 and 31 set. With the
minimum diodes the bit 4 plates peaked at 1.35 to 1.54 V against the thin oxide's 1.32 V (sign-off
run at commit d35655d; 1.54 V at ss_hot, where the nmos threshold is highest).

Cause: the top plate rises about 1.2 V/ns. A 128 fF plate (bit 4) then needs about 150 uA to stay
put, and a 0.15 um diode carries that only well above 1.3 V. A diode of one width for every bit
leaves the large plates short of current.

Fix: each plate diode is sized with its capacitor. The widths are 0.15, 0.15, 0.25, 0.5 and 0.8 um
for bits 0 to 4, all at 0.13 um length. The widest adds about 1.5 fF (an estimate from its gate and
junction areas) to the off capacitance of bit 4, where its switch already has about 8 fF of
junction.

The plate peaks below come from the tuning bench's ramp deck (bank_plate_max_v, the highest
bottom plate of bands 24 and 31, `python3 benches/tuning.py --corner C`). The values before are
the same deck on the minimum diodes.

| Corner | Plate peak before (V) | Plate peak now (V) | bank_vmax_v now (V) |
|---|---|---|---|
| tt, 27 C | 1.428 | 0.958 | 1.200 |
| ss_hot, 105 C | 1.537 | 1.033 | 1.140 |
| ff_cold, -40 C | 1.291 | 0.898 | 1.260 |

With the plates down, bank_vmax_v is set by the supplies themselves (the band pins at vdd across
the gate pull-downs), which no bank design can lower. The cost is off capacitance at the fast
bands: against the minimum diodes, on the same bench at tt, band 31 runs 1.8 % slower (fmax_ghz
7.576 to 7.44), band 24 1.0 %, band 16 0.4 % and band 0 unchanged. At the three corners every band row
keeps a margin of at least 22.7 % and every overlap at least 54 %.
