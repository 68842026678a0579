# bias_gen: two Vbe across one npn at -40 C

What failed: the npn13G2 allows 1.6 V from collector to emitter. In the CTAT loop Q3's collector
sits at two Vbe (Q4's base over Q3's), and at ff_cold (-40 C, vcc 2.625 V) the bias bench measured
1.607 V across Q3 in steady operation.

Cause: the loop sets node x2 to Vbe(Q4) + Vbe(Q3), and Q3's collector was x2 itself.

Fix: a 45 kohm rppd (RC3) between x2 and Q3's collector. It drops about 0.45 V at the branch's
10 uA and leaves the loop as it was, since x2 is a high-impedance node. The largest Vce of any npn
in steady operation (vsel steps included) was then 1.356 V (Q2, ff_cold), with Q3 at 1.125 V; at
ss_hot Q3 keeps 0.89 V, out of saturation. icp_ref is unchanged (9.344, 9.98, 10.56 uA at ss_hot,
tt, ff_cold).

Q1 to Q4 use the kit's 5-terminal npn13G2_5t with the thermal node on vss, as cml_div2 and
outbuf do, so self-heating is off in the bias core. At 10 to 20 uA each device rises below 0.1 K,
and with self-heating on the whole-loop runs at ss_hot stopped in Q1 (loop timestep note).

## Off and at enable

What failed: with en low the off switches pull the pmos mirror gates g1 and g2 to vcc, and Q2's
and Q4's collectors were those gates, so both held up to vcc from collector to emitter with their
bases at 0 V (2.625 V at ff_cold). For the first tens of ns after enable the start-up lifts the
bases while the gates are still near vcc: Q2 reached 2.65 V and Q4 1.86 V at ff_cold (bias bench),
and Q4 2.29 to 2.53 V in the tuning bench's 2 ns supply ramp.

Cause: any npn whose collector is a pmos diode's gate sees that gate at vcc whenever its current is
zero, and a collector resistor drops nothing then. The kit's npn13G2V is rated 2.2 V in its model
card (2.5 V in the file's header), still below vcc at ff_cold, so a higher-rated device alone does
not mend the off state.

Fix: an hv nmos cascode between each gate and its npn (MK2 for Q2, MK4 for Q4, 8/0.5 um). Each
cascode gate is held one hv Vgs above a reference by a diode-connected hv nmos fed about 1 uA from
vcc through a long hv pmos that conducts only while en is high (gate on enhb). For Q2 the reference
is an npn diode to vss (QK2), so Q2's collector stays near one Vbe. For Q4 the reference is Q4's own
base x2, so Q4's collector stays near its base whatever the start-up does, and Q4 keeps about one
Vbe from collector to emitter. The current into x2 shifts Q3's Vbe by VT ln(1 + 1/10), which the
loop absorbs. With en low both cascode gates fall, and the collectors float near 0 V.

| Corner | vce_max_v | vce_start_max_v | vce_off_max_v | startup_ns | power_mw |
|---|---|---|---|---|---|
| tt, 27 C | 1.014 (Q3) | 1.350 (Q3) | 0.080 | 222.5 | 1.505 |
| ss_hot, 105 C | 0.880 (Q3) | 1.140 (Q3) | 0.058 | 281.5 | 1.368 |
| ff_cold, -40 C | 1.123 (Q3) | 1.519 (Q3) | 0.203 | 173.0 | 1.667 |

Before the fix the same columns were 1.087, 2.53, 2.5 (tt), 0.886, 2.395, 2.375 (ss_hot) and
1.355, 2.654, 2.625 (ff_cold), with start-up in 162.8, 287.4 and 129.4 ns. icp_ref is unchanged
(9.987, 9.352, 10.56 uA). Q2 and Q4 now stay at 0.5 to 0.84 V in steady operation and at most
1.14 V at enable. The largest start-up figure is Q3's, 1.519 V at ff_cold, about as before the
fix (1.520 V): its collector follows x2 while the loop starts, with little current through RC3.
All figures are from `python3 benches/bias.py --corner C`.

The first version had nothing on the cascode sources c2 and c4. In the tuning bench at ss_hot, 105
C, runs then stopped on "timestep too small" in Q1 about 0.5 ns after the ring's kick, with the bias
nodes standing still; the same run with the old bias_gen did not stop. A 100 fF cap_cmim from each
cascode source to vss (CC2, CC4) cleared the three stopped runs tried. Its pole, with the cascode's
1/gm, lies near 400 MHz by estimate, far above the cores' loops, which the 1 pF on x2 and the mirror
gates set.

Still open: bias power is 1.505 mW at tt and 1.667 mW at ff_cold against 1.5 mW (1.502 and 1.662
before; the two cascode feeds add about 3 uW). Start-up is slower at tt and ff_cold, still well
inside the 1 us bias wait.
