# vco_ctl and the tune mirror: tuning-path noise over its budget

What failed: with vco_ctl's tail set by a diode and a resistor to vss, mirrored six times, and the
ring's tune mirror at 1:4, the tuning path's frequency noise was about 83 Hz/sqrt(Hz) at tt
against the 30 Hz/sqrt(Hz) of its budget (architecture, section 7). A first redesign met the budget
in its own noise bench but lost the tuning range in the tuning bench (the note on vco_ctl's
doubled tail has that cause).

Cause: the largest terms were bias_gen's core flicker through an unfiltered tail, the tail's
diode and resistor, and the tune diode's resistor, multiplied by the 1:4 mirror into each stage. A
mirror passes its input's relative noise unchanged.

Fix:

| Change | Why |
|---|---|
| tail from bias_gen's i_ctl through 100 kohm and 32 pF to vcc, pole near 50 kHz | bias_gen's core and MB filtered |
| tail three times an eight-device diode, about 480 uA, RS 1.2 kohm, pair 160u/1u | the same volts across RS at half the relative noise |
| ring's tune mirror 1:1 (QT and each QV Nx = 1, RT = RV = 1.2 kohm), QV under a cascode | RT's noise no longer multiplied, about 0.3 V across RT |
| vref from 2 x 160 kohm rhigh and 38 pF | the divider's thermal noise cut above 50 kHz |

The noise bench runs a .noise of the whole oscillator at its operating point on the 3.5 GHz band,
biased and loaded as the tuning bench does, and counts bias_gen's i_ctl path, vco_ctl, the tune
diode and the first stage's tune mirror with its cascode (`python3 benches/vco_noise.py --corner
CORNER`):

| Corner | Band, vctrl | Kv, GHz/V | Hz/sqrt(Hz) at 1, 10, 50 MHz | nV/sqrt(Hz) at vctrl, 1 MHz |
|---|---|---|---|---|
| tt, 27 C | 23, 0.705 V | 0.879 | 19.8, 17.9, 18.0 | 22.6 |
| ss_hot, 105 C | 26, 0.560 V | 0.874 | 23.5, 21.8, 22.0 | 26.9 |
| ff_cold, -40 C | 20, 0.667 V | 0.994 | 19.2, 16.4, 16.4 | 19.3 |

The largest terms left at tt and 1 MHz, referred to vctrl, are RT 13.2, MT 11.0, RF 6.1 (falling
above the filter's pole), QT 5.6, RS2 4.8, MP2 4.7, MP1 4.7 and RS1 4.6 nV/sqrt(Hz). bias_gen's
devices add 6.3 nV/sqrt(Hz) together.

Still open: the ring's own bias (bias_gen's i_ring and the ring's ibias mirror) modulates the main
tails just as the tune current does. The bench prints it as fnoise_ring_bias_hz_*, 145, 178 and
132 Hz/sqrt(Hz) at 1 MHz at tt, ss_hot and ff_cold, mostly bias_gen's core flicker and RB. It lies
outside this budget line but inside the jitter row, and filtering it needs a filtered base line for
the ring's npn mirror.
