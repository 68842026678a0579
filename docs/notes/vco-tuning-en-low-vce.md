# tuning bench: every npn's Vce with vcc up and en low

The tuning bench's circuit (bias_gen, vco_ctl, vco_ring, outbuf and both cml_div2) holds every
npn13G2 at or below 1.477 V collector to emitter with vcc up and en low, against the kit's 1.6 V.
The cascodes from an in-cell divider (QFC1 and QFC2 in cml_div2 at 0.6 vcc, QOC and QAC in outbuf
at 0.66 vcc) and the bleeds on the dividers' latch tails hold the tails that stood near 2 V, so no
schematic changes here.

The check: before its band curves, the tuning bench runs two operating points of its own deck
with en at 0 V and vdd and vcc up, one on band 0 at vctrl = 0 and one on band 31 at vctrl = vdd. It
prints each npn's larger Vce of the two, and vce_max_en_low_v with its device on a line of its
own. The project's checks on the tuning bench's figures hold it at 1.6 V or less.

| Corner, temperature | vce_max_en_low_v | Device | npn above 1.6 V |
|---|---|---|---|
| ff_cold, -40 C | 1.121 V | xring.xqm1 to xqm3 | 0 of 93 |
| ff_cold, 105 C | 1.477 V | xd1.xqmt and xqst | 0 of 93 |
| ss_hot, -40 C | 0.944 V | xring.xqm1 to xqm3 | 0 of 93 |
| ss_hot, 105 C | 1.204 V | xd1.xqmt and xqst | 0 of 93 |
| tt, -40 C | 1.033 V | xring.xqm1 to xqm3 | 0 of 93 |
| tt, 105 C | 1.343 V | xd1.xqmt and xqst | 0 of 93 |

Each row is from python3 benches/tuning.py --corner C --temp T at commit 49247c1.

The same deck finds the stress that the check is for. The bench's en_low() at commit 49247c1,
called by hand with SIGNOFF_NETLIST set to the cells' netlists of commit f8678a9 (before the
cascodes), gives 11 of 87 npn above 1.6 V at ff_cold and -40 C,
largest 1.927 V on xbuf.xqot1 to xqot6, and 15 of 87 at 105 C, largest 2.167 V on the same
devices. These match the hand-run operating points in the note "tuning bench: HBT tails above 1.6 V
with vcc up and no tail current".

The same runs' other npn figures and the buffer's swing, and each run's time:

| Corner, temperature | vce_max_v | vce_ramp_max_v | clk_swing_mv | time_s |
|---|---|---|---|---|
| ff_cold, -40 C | 1.265 | 1.183 | 333.8 | 427.9 |
| ff_cold, 105 C | 1.178 | 1.458 | 369.2 | 504.2 |
| ss_hot, -40 C | 1.275 | 1.253 | 318.8 | 387.2 |
| ss_hot, 105 C | 1.185 | 1.182 | 333.2 | 530.9 |
| tt, -40 C | 1.278 | 1.220 | 327.5 | 407.1 |
| tt, 105 C | 1.182 | 1.323 | 354.4 | 483.4 |

With no schematic changed, the running headroom at ss_hot stands as before. python3
benches/divider.py --corner ss_hot at commit 49247c1 gives every division check 1 at both
temperature ends, duty_pct 53.94 and vce_max_v 1.282 V (time_s 229.6).
