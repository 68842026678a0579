# vco_ring: the tune mirror above the npn's 1.6 V

What failed: each stage's tune mirror (QV1 to QV3) hung from its stage's emitter node em, which sits
a Vbe under the previous stage's high output, close to vcc. At low tune current its emitter
resistor drops almost nothing, so the whole of em fell across QV. A transient of the tuning bench's
circuit at ff_cold, -40 C, band 0 and vctrl = 0 put 1.62 V across QV3 (em between 1.65 and 1.72 V),
against the kit's 1.6 V.

Cause: a single device from em to its degeneration must take em less the small drop of its resistor.
A collector resistor or a larger degeneration helps only at high current, and at high current the
same device must stay out of saturation when em is lowest (1.41 V at ss_hot, 105 C, band 31 and
vctrl = 1.2 V, with 0.46 V across RV).

Fix: a cascode QC (npn13G2, Nx = 1) between em and each QV, its base on one node cb = 0.68 vcc from
an rppd divider (15 and 32 kohm, 55 uA from vcc) held by 1 pF. QV's collector then sits a Vbe under
cb whatever em does. In the same transients on the final ring, cb is 1.57 V at ss_hot and 1.78 V at
ff_cold; QV keeps 0.34 V at ss_hot's highest tune current and at most 0.84 V at ff_cold's lowest,
and QC stays between 0.61 and 0.79 V.

The tuning bench's largest collector-emitter voltage over its running oscillators (both temperature
ends) is now on the latch tails, which the cascode does not cover:

| Corner | vce_max_v | Device | Largest on QT, QV, QC |
|---|---|---|---|
| tt | 1.519 | xring.xqlt2, at 105 C | 0.836 (QT) |
| ss_hot | 1.400 | xring.xqlt2 | 0.891 (QT) |
| ff_cold | 1.643 | xring.xqlt2, at 105 C | 0.886 (QT) |

The main and latch tails now have the same kind of cascode from the same cb: QMC1 to QMC3 (Nx = 5)
over QM1 to QM3 and QLC1 to QLC3 (Nx = 3) over QLT1 to QLT3, with the cb divider at half its
resistance (7.5 and 16 kohm) for their base current. Before the schematic took them, the tuning
bench on that ring gave vce_max_v 1.541 V at ff_cold (outbuf's output pair) and 1.316 V at ss_hot
with the band rows held. On the schematic, at tt: vce_max_v 1.419 V (outbuf's xqot1), band rows
met (vc 44.4 to 59.7 %, overlap at least 47.9 %), Kv 0.887 GHz/V at 3.5 GHz.

Figures from `python3 benches/tuning.py --corner CORNER`; the transients are the tuning bench's
circuit at one band and control, 12 ns from the operating point with a kick.
