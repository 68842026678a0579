# step: the pump's charge rings with a period of about 36 ns

What failed: the step bench first measured the pump current for the model with up, then dn, held
on for 60 ns each (trim 16, vs held at 0.455 V, bias from bias_gen, tt). The dn current settled at
75.2 uA within a few nanoseconds; the up current swung between 55 and 91 uA with a period of about
36 ns and did not settle in 60 ns. Driven by the real detector instead, with the divided edge
150 ps before the reference edge, the pump's charge a cycle into the held vs swung between -0.4 and
-25 fC (-11.2 fC expected), again with a period of about five reference cycles, and two runs of
the same deck gave 66.8 and 74.6 uA from the four cycles that each window then averaged.

Cause: not found. The swing follows any change of the pulses, so the loop that sets the up
source's gate (vbpr, through the A buffer and its 2 pF) rings. The cp bench reads its currents
from an operating point, which cannot show it. Whether it also moves the settling run's offset
(the transistor run wanders by some 15 ps where the model's offset decays smoothly) is open.

Fix in the bench: each pulse pair is held for 24 cycles and its charge averaged over the last 20
(about four periods of the ringing), and the slope of the charge against the measured offset is
the pump current given to the model. The bench prints the largest cycle-to-cycle swing of the
charge as pump_q_swing_fc. The ringing itself is left to the pump's own bench.
