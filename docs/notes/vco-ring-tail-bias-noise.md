# vco_ring: bias_gen's noise on the tails' base line

What failed: the ring's main tails (QM1 to QM3) and latch tails (QLT1 to QLT3) took their base
straight from the ibias diode (QB, RB), so bias_gen's core noise on i_ring and RB's own noise
reached every tail unfiltered. Counted on both tails, this term was 61, 39 and 71 Hz/sqrt(Hz) at 1
MHz at tt, ss_hot and ff_cold, and still 40 to 48 Hz/sqrt(Hz) at 10 MHz at tt and ff_cold, against
the 30 Hz/sqrt(Hz) of its line in the jitter budget (architecture, section 7; design review R-15).
The noise bench had printed the term referred at the main tails' emitter only, 145 Hz/sqrt(Hz) at
tt, and nothing judged it.

Cause: a mirror passes its input's relative noise unchanged. At 1 MHz the base line carried 26.1
nV/sqrt(Hz) at tt, mostly bias_gen's R1, MP1, MP5, Q1 and Q2 and then RB, and the ring moves by
-2.35 Hz per nV of base line (1% more ring bias gives -5.31 MHz at the 3.5 GHz lock point, the main
tails' speed-up outweighed by the latch tails').

## Fix

The tails now take their base (tailbase) from ibias through RF, 20 kohm, with CF, 40 pF of cap_cmim,
to vss: a pole near 200 kHz, so bias_gen's, QB's and RB's noise falls about 5 times at 1 MHz and 50
times at 10 MHz.

| Device | Value | Why |
|---|---|---|
| RF, CF | 20 kohm rhigh, 40 pF cap_cmim | the filter; a thin nmos gate as CF leaked 0.1 to 5 uA at 1.1 V over the corners |
| RDB | 240 kohm rhigh, 12 x RF, in QB's base | QB runs at the tails' current density, so its base current is 1/12 of theirs and RDB drops what RF drops at any beta (30 mV at tt, 79 mV at ss_hot) |
| CDB | 10 pF across RDB | RDB's noise cut above 70 kHz |
| MCH | hv nmos across RF, on while charge is high | fast charge: CF takes about 0.5 us from the 100 uA of ibias |
| MHO | hv nmos from tailbase to QB's base, on while hold is high | ties the two lines while RF and RDB take up their drops |
| QTM, MTC, MTD, MTM, CTM, MTR | 3.5 uA from the tails' line into 8 pF, weak reset | the timer, started by the bias itself as in vco_ctl |
| MCP, MCN and MHP, MHN | two inverters on the timer, low and high threshold | charge ends about 2 us and hold about 4.5 us after enable |

The fast charge runs in two steps because one step failed. When switches across RF and RDB opened
together, CF had to carry the tails' base current until RF's drop had formed, and the base line fell
9 mV (4% of tail current) and took 3 us to return, in the middle of the band search. Now charge ends
first. While hold is still on, RF and RDB sit in parallel between ibias and the joined lines and
take up their final drops within about 0.3 us, after which no current flows through MHO. It then
opens without a step. MTE on bias_gen's enhb empties the timer while en is low, so any disable
starts a new fast charge (vco-timer-reenable.md).

All new devices are hv MOS, rhigh, cap_cmim or npn. QTM sits under a cascode on cb, so the tuning
bench finds it at 0.92 V with en low. The new parts draw under 10 uA and add about 0.04 mm2 of
cap_cmim.

## The measurement

The noise bench (`python3 benches/vco_noise.py --corner C`) finds the 3.5 GHz lock point as
before. In the same oscillator deck it then steps the ring's ibias by 1% each way with a current
beside bias_gen's, and takes df/dv of the base line from the two frequencies and the two
operating-point voltages of tailbase. Both tails follow tailbase, so the .noise of tailbase times
|df/dv| is the whole term (fnoise_ring_bias_hz_1mhz, _10mhz, _50mhz). The start-up deck gives the
tails' current at the search's first count, 1.09 us after enable, against its value at 7.5 to 8 us
(ring_main_settle_err_pct and ring_latch_settle_err_pct), and the highest and lowest main tail
after that count (ring_main_high_pct, ring_main_low_pct). The project's tests hold the three noise
figures at 30 Hz/sqrt(Hz) or less and the two settling figures within 1%.

## Results

Commit ae39e81, `python3 benches/vco_noise.py --corner C`. The rows before the fix are the same
bench run by hand on the ring of commit d8836da, with its base line given the name tailbase.

| Corner | Band, vctrl | df per 1% of bias | Base line, 1 MHz | Hz/sqrt(Hz) at 1, 10, 50 MHz | Before the fix |
|---|---|---|---|---|---|
| tt, 27 C | 23, 0.724 V | -5.32 MHz | 6.42 nV/sqrt(Hz) | 15.0, 1.25, 0.23 | 61.4, 40.0, 21.2 |
| ss_hot, 105 C | 26, 0.584 V | -2.98 MHz | 7.36 nV/sqrt(Hz) | 9.1, 0.75, 0.14 | 38.6, 24.0, 13.3 |
| ff_cold, -40 C | 20, 0.689 V | -6.89 MHz | 6.19 nV/sqrt(Hz) | 20.3, 1.67, 0.29 | 71.2, 48.3, 24.8 |

| Corner | Tails at the first count | Lowest and highest after it |
|---|---|---|
| tt | -0.06% | -0.48%, +0.01% |
| ss_hot | +0.06% | -1.01%, +0.16% |
| ff_cold | -0.09% | -0.31%, +0.05% |

The lowest point falls within 0.2 us of the end of charge, while hold is on. At ss_hot it is worth about
3 MHz for that time.

The largest terms left at 1 MHz are RF's own noise (3.2 to 3.3 nV/sqrt(Hz)) and bias_gen's R1 (about
3 nV/sqrt(Hz)). A larger CF would lower both, but 60 pF left the tails 2% short at the first count
at ss_hot.

The tuning bench (`python3 benches/tuning.py --corner tt`, 27 C, commit ae39e81) keeps the band rows
at 46.4, 45.2, 50.9 and 40.2% for 2.0 to 3.5 GHz with at least 47% overlap and Kv 1.03 GHz/V at 3.5
GHz. Every npn stays at 1.23 V or less running, 1.14 V through the ramp and 1.15 V with en low, and
the bank's thin oxide at 1.2 V. At ss_hot, 105 C (commit 538f365, which differs only in CDB) the
rows are 48.8 to 52.8% and every npn at most 1.20 V. At ff_cold, -40 C (commit ae39e81) they are
50.2 to 54.7% with at least 55% overlap, every npn at most 1.27 V running and 1.12 V with en low,
and the bank's thin oxide at 1.26 V. At ff_cold and 105 C (commit b25314e) the rows are 49.4 to
50.9% and QTM stands at 1.09 V with en low, where the largest npn is a divider's at 1.48 V as
before.

## A bench artifact

The big decks (tuning, noise, loop) set rshunt = 1e8, which draws about 10 nA from every node near 1
V, the devices' inner nodes included. Through RDB and RF these leaks raise the tails' base line by 7
to 9 mV, some 3 to 4% of tail current, in those decks. No device leaks that much, and the start-up
deck, which has no shunts, shows the two lines within 0.3 mV of each other.

The shunts move the ring too. At ss_hot, -40 C, band 26 and 0.65 V the noise bench's oscillator
deck runs at 3808.2 MHz without them and 3832.8 MHz with them, where the ring of commit d8836da runs
at 3808.8 and 3854.9 MHz. This 0.6% moves the tuning bench's check on a band chosen at -40 C and
run at 105 C at ss_hot from 83.18% (old ring) to 84.08% of the control range (`python3
benches/tuning.py --corner ss_hot --temp -40`, commit ae39e81). That check already missed its 80%
and stays listed in signoff/pending. The band rows at ss_hot and -40 C are 52.1 to 55.6% there.
