# vco_ctl and the tune mirror: tuning-path noise six times its budget

What failed: with vco_ctl's tail taken from bias_gen's i_ctl, the vco_noise bench gave a frequency
noise of 181, 137 and 72 Hz/sqrt(Hz) at 1, 10 and 50 MHz (tt, band 23 at 0.601 V, Kv 1.13 GHz/V)
against the 30 Hz/sqrt(Hz) of the tuning path's budget (architecture, section 7).

Cause: the largest terms, referred to vctrl at 1 MHz, were bias_gen's own core (its PTAT resistor,
mirrors and npn: 160 to 260 nV/sqrt(Hz), mostly flicker), carried unfiltered through i_ctl and
vco_ctl's x6 mirror, then MB (45 nV), the ring's tune diode resistor RT (32 nV, amplified by the
x4 mirror into each stage) and the tail MT (19 nV). A mirror passes its input's relative noise
unchanged, so the tune current is as noisy, relative to itself, as the tail.

Fix, in three parts:

| Change | Why |
|---|---|
| RC filter in the tail: 10 Mohm rhigh and 2 pF to vcc at MT's gates, pole near 5 kHz | removes bias_gen's and MB's noise |
| tail x24 of i_ctl (about 0.46 mA), RS 1.2 kohm, pair 160u/1u | the same volts across RS, half the relative noise of MT and RS |
| ring's tune mirror 1:1 (QT and each QV Nx = 1, RT = RV = 1.2 kohm) | same stage currents, RT's noise no longer multiplied; about 0.3 V across RT, so the tune current is quieter than its shot noise |
| vref divider 2 x 160 kohm rhigh with a 38 pF thin nmos gate | its thermal noise cut above 50 kHz |

The filter is bypassed while the tail starts (vco_ctl's start-up note). Now, from the same bench:

| Corner | Band, vctrl | Kv, GHz/V | Hz/sqrt(Hz) at 1, 10, 50 MHz | nV/sqrt(Hz) at vctrl, 1 MHz |
|---|---|---|---|---|
| tt, 27 C | 23, 0.729 V | 0.883 | 19.1, 18.1, 18.2 | 21.6 |
| ss_hot, 105 C | 26, 0.583 V | 0.881 | 23.2, 22.2, 22.4 | 26.3 |
| ff_cold, -40 C | 20, 0.688 V | 0.997 | 17.8, 16.5, 16.6 | 17.9 |

The largest terms left at tt, 1 MHz, referred to vctrl: RT 13.5, MT 10.6, QT 5.7, RF 5.4 (falling
above the filter's pole), RS2 4.9, MP2 4.9, MP1 4.7, RS1 4.6 nV/sqrt(Hz).

Still open: the ring's own bias (bias_gen's i_ring and the ring's ibias mirror) modulates the main
tail just as the tune current does, and the bench prints it for comparison as
fnoise_ring_bias_hz_*: 151, 185 and 138 Hz/sqrt(Hz) at 1 MHz at tt, ss_hot and ff_cold, mostly bias_gen's core flicker and RB.
It lies outside this budget line but not outside the jitter row; filtering it needs a buffered
base line for the ring's npn mirror.
