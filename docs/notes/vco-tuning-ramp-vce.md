# tuning bench: HBT tails above 1.6 V with vcc up and no tail current

The CML dividers' follower sinks and outbuf's two tails now sit under cascodes biased from a
divider inside each cell, and the dividers' latch tails under a bleed resistor, so that no npn13G2
of these cells holds more than 1.6 V collector to emitter while the tails carry no current.

What failed: the tuning bench's supply ramp (vdd and vcc from 0 in 2 ns, 20 ns simulated) ends
long before bias_gen starts (170 to 290 ns, startup_ns of the bias bench), so no tail carries
current through it. First the ring's latch tails exceeded the 1.6 V limit (1.84 to 1.90 V), and
once the ring's cascodes from one node at 0.68 vcc had landed (commit 57d15d1), the dividers' and
outbuf's tails did: 1.635 to 2.099 V over the six tuning runs, most on the second divider's xqfs1
(sign-off run on a clean clone at commit 07aa283). The same state holds whenever vcc is up and en
is low.

Cause: with no tail current the followers' emitters and outbuf's tail nodes sit a small Vbe under
vcc, and each tail holds the rest. An operating point of the tuning bench's circuit with en at 0 V
(band 31, both dividers, run by hand from the bench's own deck text, not part of the bench) shows
it at ff_cold:

| Commit | Temperature | npn above 1.6 V | Largest Vce |
|---|---|---|---|
| f8678a9 | -40 C | 11 of 87 | 1.927 V, xbuf.xqot1 to xqot6 (xbuf.xqat 1.922, xd1/xd2.xqfs1/2 1.902) |
| f8678a9 | 105 C | 15 of 87 | 2.167 V, xbuf.xqot1 to xqot6 (xbuf.xqat 2.159, xqfs 2.126, xd1/xd2.xqmt and xqst 1.683) |
| 14dc410 | -40 C | 0 of 93 | 1.121 V, xring.xqm1 to xqm3 |
| 14dc410 | 105 C | 0 of 93 | 1.477 V, xd1.xqmt and xqst |

Fix: in cml_div2, QFC1 and QFC2 (Nx=1) over the follower sinks, on cb = 0.6 vcc from a 40 and
60 kohm rppd divider (25 uA). In outbuf, QOC (Nx=4) over the six output tail units and QAC (Nx=2)
over the pre-amplifier's tail, on cb = 0.66 vcc from 17 and 33 kohm (50 uA). Each cb is held by
a capacitor from vcc and one to vss in the resistors' ratio. The dividers' latch tails QMT and QST
have no room for a cascode (their collectors run at 0.69 to 0.73 V under the clock pairs), so a
50 kohm rppd bleed from each tail's collector to vss draws about 30 uA through the followers and
clock pairs with en low, which holds them at 1.48 V, and 14 uA running. Ports are unchanged.

Two failures met on the way, both at commit 2670f9a. With cb held by a capacitor to vss alone, cb
lagged the 2 ns ramp and the ramp put 1.898 V on xd1.xqfc2 (python3 benches/tuning.py --corner
ff_cold --temp -40); the capacitor from vcc removed it. With the bleeds in rhigh, the tuning
deck's operating point at ff_cold and 105 C on band 22 did not converge (edge_b22 in python3
benches/tuning.py --corner ff_cold --temp 105); in rppd it does. At commit dcf35be the pilot at
band 0 then stopped in gear as well (notes: trap stops on band 0).

Running headroom, from an operating point of the same circuit with en high (ring at rest, so at
the middle of its swing; by hand, commit 14dc410): the smallest Vce of the new and cascoded devices is
0.537 V on the dividers' xqfs1/2 at ss_hot and 105 C, and 0.606 V at ff_cold and -40 C. The ring's
and bias_gen's own lowest stay at 0.498 V at ss_hot.

| Run (commit 14dc410) | Figures |
|---|---|
| python3 benches/tuning.py --corner ff_cold --temp -40 | vce_ramp_max_v 1.547 V on xring.xqc2; vc_*_pct 48.83 to 53.27; overlap_pct at least 55.37; clk_swing_mv 312.5; vce_max_v 1.265 |
| python3 benches/tuning.py --corner ff_cold --temp 105 | vce_ramp_max_v 1.846 V on xring.xqc3; vc_*_pct 48.83 to 50.36; overlap_pct at least 50.76; clk_swing_mv 345.5; vce_max_v 1.179 |
| python3 benches/divider.py --corner tt, ss_hot, ff_cold | every division check 1 at both temperature ends; duty_pct 50.26, 53.91, 50.38; vce_max_v 1.283, 1.282, 1.285 |
| python3 benches/outbuf.py --corner tt, ss_hot, ff_cold | swing_mv 319.9, 312.7, 312.5; rise_ps 34.8, 39.7, 31.0; fall_ps 31.5, 35.9, 28.4; power_mw 7.320, 6.350, 8.150 |

The output tail's lower Vce (0.55 V against about 1.2 V before) cost outbuf about 7 % of its
tail current and swing: 343.2, 337.2 and 333.5 mV at commit f8678a9 by the same bench (run from an
export of that commit), 319.9, 312.7 and 312.5 mV now. Supply current from vcc at the same operating
points rose by 0.148 mA at tt (0.37 mW), 0.125 mA at ss_hot (0.30 mW) and 0.174 mA at ff_cold
(0.46 mW), dividers, bleeds and the buffer's cascode divider together.

At ff_cold and 105 C the ramp's largest Vce then moved into the ring, on its own cascodes QC1 to
QC3 (1.846 V at 4.35 ns, commit 14dc410). The ring's cb (7.5 and 16 kohm with 1 pF to vss) lagged
the ramp: the ramp deck run by hand with cb saved gave 0.15 vcc at 2 ns and 0.67 vcc only at 20 ns.
The ring's cb now has 2.15 pF from vcc as well, in the resistors' ratio with the 1 pF. With it the
ramp's largest Vce at ff_cold and 105 C is 1.458 V, on xd1.xqmt, with every band row met (vc_*_pct
48.84 to 50.37, overlap_pct at least 64.7, clk_swing_mv 345.5; python3 benches/tuning.py --corner
ff_cold --temp 105 at commit 13096b3).
