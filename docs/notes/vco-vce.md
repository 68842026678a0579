# vco_ring and bias_gen: HBTs above 1.6 V in steady operation

What failed: the tuning bench's largest collector-emitter voltage over its running oscillators
exceeds the npn13G2's 1.6 V at every corner.

| Corner, run temperature | vce_max_v | Device | Where |
|---|---|---|---|
| tt, 27 C | 1.607 | xring.xqv1..xqv3 | slow bands and low control at 27 C, and at 105 C |
| ss_hot, 105 C | 1.621 | xbias.xq3 | the runs at -40 C |
| ff_cold, -40 C | 1.735 | xring.xqv2, xring.xqv3 | most bands, at -40 C and 105 C |

Cause: the ring's tune mirrors (QV1 to QV3) hang from their stage's emitter node, which sits a Vbe
under the switching pair's bases. Those bases are the previous stage's outputs, whose high level
is within some tens of mV of vcc, so at ff_cold's 2.625 V the tail node reaches about 1.75 V and
the mirror has almost all of it across its collector and emitter. bias_gen's Q3 carries two
stacked Vbe (Q4 and Q3), 1.62 V at -40 C with the slow HBT.

Fix: cascodes from one node at 0.68 vcc over every tail and tune mirror of the ring (the note on
the tune mirror above 1.6 V), and a collector resistor on bias_gen's Q3 (the note on two Vbe
across one npn). The tuning bench prints
vce_max_v over every oscillator it runs, at both temperature ends.
