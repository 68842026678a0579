# vco_ctl: a filtered tail that doubled in the tuning bench

What failed: with the tail taken from bias_gen's i_ctl through a 10 Mohm and 2 pF filter, the
noise bench found a Kv of 0.88 GHz/V at the 3.5 GHz band, while the tuning bench gave about
0.2 GHz/V and no band overlap.

Cause: the tuning bench, like the whole-loop benches, runs with a 100 Mohm shunt from every node to
ground (rshunt), the resistors' inner nodes included, and the noise bench ran without it. Some
60 nA then flowed out of the filter node gf through the 10 Mohm resistor. An operating point of the
tuning bench's circuit at tt and vctrl = 0.6 V put gf at 0.88 V against 1.30 V on the diode MB, so
the tail MT ran at about twice its current with only 0.25 V from source to drain. In triode the tail
no longer steered, and the tune current moved from 407 to 500 uA over vctrl = 0 to 1.2 V. Without
the shunts gf sat on the diode and the tune current was 247 uA at 0.6 V.

Fix: the filter is 100 kohm and 32 pF, with the same pole near 50 kHz, so the same leak moves gf by
6 mV. The larger capacitor needed a stiffer fast charge, so bias_gen's i_ctl sink is 16 x I0 (about
160 uA) into a diode MB of eight 10u/2u pmos, and MT is three times MB. The tail is 48 x I0 as before.
The noise bench now runs its oscillator decks on the tuning bench's circuit and options, and fails
unless its noise deck's tune current is within 0.2% of theirs.

| Corner | Kv, noise bench, GHz/V | Kv, tuning bench, GHz/V |
|---|---|---|
| tt, 27 C | 0.879 | 0.886 |
| ss_hot, 105 C | 0.874 | 0.913 |
| ff_cold, -40 C | 0.994 | 0.962 |

Figures from `python3 benches/vco_noise.py --corner CORNER` and `python3 benches/tuning.py
--corner CORNER`.
