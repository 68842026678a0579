# bias_gen: two Vbe across one npn at -40 C

What failed: the npn13G2 allows 1.6 V from collector to emitter. In the CTAT loop Q3's collector
sits at two Vbe (Q4's base over Q3's), and at ff_cold (-40 C, vcc 2.625 V) the bias bench measured
1.607 V across Q3 in steady operation.

Cause: the loop sets node x2 to Vbe(Q4) + Vbe(Q3), and Q3's collector was x2 itself.

Fix: a 45 kohm rppd (RC3) between x2 and Q3's collector. It drops about 0.45 V at the branch's
10 uA and leaves the loop as it was, since x2 is a high-impedance node. The largest Vce of any npn
in steady operation (vsel steps included) is now 1.356 V (Q2, ff_cold), with Q3 at 1.125 V; at
ss_hot Q3 keeps 0.89 V, out of saturation. icp_ref is unchanged (9.344, 9.98, 10.56 uA at ss_hot,
tt, ff_cold).

| Corner | vce_max_v | vce_start_max_v | vce_off_max_v |
|---|---|---|---|
| tt, 27 C | 1.088 | 2.53 | 2.5 |
| ss_hot, 105 C | 0.885 | 2.395 | 2.375 |
| ff_cold, -40 C | 1.356 | 2.654 | 2.625 |

Still open: with en low the off switches pull the pmos mirror gates to vcc, so Q2 and Q4 hold up to
vcc from collector to emitter, with their bases tied to their emitters (vce_off_max_v). For the
first 60 ns after enable the start-up current lifts Q2's and Q4's bases while their collectors are
still near vcc (vce_start_max_v, Q2 2.65 V and Q4 1.86 V at ff_cold). Q1, the b1 diode that stops
the whole loop at ss_hot, is not changed.
