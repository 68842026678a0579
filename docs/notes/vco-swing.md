# vco_ring: output swing below the interface's 300 mV a side

What failed: the block interfaces ask CML outputs of 300..400 mV a side. At tt, band 24
at 3.5 GHz (vctrl 0.536 V), with its real loads, outp swings 2.267..2.455 V: 0.19 V a side, high
level 45 mV under vcc. The divider bench drives cml_div2 with 300 mV a side.

Cause: the tuned stage runs partly switched. Its full swing is (Im + Il) R = (0.46 + 0.15) mA x
500 ohm = 0.30 V, reached only where the band's period is long against the stage's RC; at the
bands used for 2..3.5 GHz it reaches about 60% of that.

Tried: tail currents x1.55 (main 400 uA + 6 x tune, latch 250 uA) with 420 ohm loads: 0.25 V a
side at 4.5 GHz (band 24), ring 8 mW, but the ring ran 1.35x faster, so the bank must grow for band
0 to stay under 1.36 GHz and the top step comes near the 15% limit. Not taken in this first cut.

Fix, pending: either (a) that current with a re-centred bank (Cu about 11 fF, wire loads about
32 fF) and loads near 470 ohm, within the 12 mW budget, or (b) cml_div2 and outbuf shown to work
from 0.19 V a side. Seen so far, with the real cml_div2 as the ring's load: it divided by 2 at tt
(band 31, 6.7 GHz, 0.20 V a side), ss_hot 105 C (band 24, 2.9 GHz, 0.19 V) and ff_cold -40 C
(band 31, 9.9 GHz, 0.24 V; band 0, 1.9 GHz, 0.26 V).
