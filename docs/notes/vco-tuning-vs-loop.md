# vco_ring: the loop's ring ran fast against the tuning bench

What failed: on the same band and control voltage the whole-loop bench's ring ran 1.4 to 4.4% faster
than the tuning bench's curves (3.2% at tt, about 7% of the control range), so the bench could not
predict where the loop locks.

Candidates, each measured at tt on band 24 and vctrl 0.539 V, the loop's held point, with the
loop's own cells (vco_ctl still on its resistor tail), bias from bias_gen and the loop's loads,
kicks and 15 ps step, timed from 22 or 25 ns to 32 or 35 ns after the start:

| Candidate | Frequency | Against the loop's 3.5 GHz |
|---|---|---|
| the loop's start, plates at 0 V from the operating point | 3.4986 GHz | -0.04% |
| ring, first divider and buffer on ideal 100 uA, no second divider | 3.4999 GHz | 0.00% |
| the same biases, one kick at 0 and a 5.7 ps step, timed 0.3 to 1.2 ns | 3.5060 GHz | +0.17% |
| the same, timed 25 to 35 ns (self-heating settled) | 3.5111 GHz | +0.32% |
| plates of the two set bits started at 2.36 V | 3.6194 GHz | +3.41% |

Cause: the bank plates' history. With a band bit set the switch is off and its two bottom plates
have no DC path, so a vcc ramp leaves them where the top plates pulled them, 2.36 V at tt. The
reverse-biased drain junctions then add less capacitance than at 0 V and the ring runs about 3.4%
fast, for as long as the plates hold their charge (milliseconds). The loop bench then ramped vcc in
2 ns with bits 4 and 3 set, while the tuning bench started from the operating point with the
plates at 0 V. The biases (0.04%), the settling after the kick (0.15% two periods after it, 0.01%
after four, with the self-heating) and the
time step (15 ps runs 0.3% slow against 50 steps a period) are each ten times smaller.

Fix: the loop bench now starts from the operating point, as the tuning bench does, and the
tuning bench's loop_frequency runs the loop's start, bias, loads and step. With the cells of the
same commit it gives the loop's held points within 0.04% at all three corners (ss_hot at 105 C,
band 27, 0.4498 V: 3.4990 GHz; ff_cold at -40 C, band 20, 0.5957 V: 3.5012 GHz). The plates
themselves need a DC path to vss (a bleed resistor on every plate) so that the capacitance no
longer depends on how the supply came up; until then the frequency at a band depends on the
power-up.
