# bias_gen: one-loop PTAT + Vbe/R core had no operating point

What failed: the first core was a single dVbe loop (npn 1x and 8x, R1 in the 8x emitter, 1:1 hv pmos
mirror) with a second resistor R3 from the common base node to vss to add a Vbe/R3 (CTAT) share to
the mirror current. A DC sweep of an injected start-up current from 40 uA down to 0 showed the core
collapsing to zero current at every corner once the injection went (R1 = 1.8..3.9 kohm, R3 = 39..
100 kohm); with a weak start-up it rested in a state held up by the start-up device alone.

Cause: R3 takes part of the mirror current away from Q1, so dVbe = VT ln(8 I1/I2) shrinks as the
current grows; with R1 large enough for a useful current the loop's line never meets the curve again
above zero.

Fix: two self-biased loops, each with its own start-up: PTAT (dVbe/R1, 14 uA at tt) and CTAT (Vbe of
Q3 over R2 through an npn follower, 10 uA at tt). Each output is the sum of a PTAT and a CTAT mirror
with drains tied (0.7 : 1; 0.85 : 1 for the 10 uA branch that feeds the vdd mirror), so no extra
mirror stage is added. icp_ref measured 9.34 / 9.98 / 10.55 uA at ss_hot / tt / ff_cold
(bias bench).
