# step: the pump's charge rings with a period of about 36 ns

What failed: the step bench first measured the pump current for the model with up, then dn, held
on for 60 ns each (trim 16, vs held at 0.455 V, bias from bias_gen, tt). The dn current settled at
75.2 uA within a few nanoseconds; the up current swung between 55 and 91 uA with a period of about
36 ns and did not settle in 60 ns. Driven by the real detector instead, with the divided edge
150 ps before the reference edge, the pump's charge a cycle into the held vs swung between -0.4 and
-25 fC (-11.2 fC expected), again with a period of about five reference cycles, and two runs of
the same deck gave 66.8 and 74.6 uA from the four cycles that each window then averaged.

Cause: the replica servo (the amplifier that drives the up source's gate vbpr, with its 2 pF shunt
cap at the time) was unstable. Run again on the pump's netlist of commit 0fbc6e9 (tt, trim 16, vs
held at 0.455 V, up held on from 10 ns), the up current's 1 ns mean swings between 55.9 and 90.3 uA
with maxima at 34.7 and 67.1 ns and minima at 48.9 and 83.8 ns, a growing swing of 32 to 35 ns
period, as first seen. The servo's loop gain opened at the amplifier's replica input (the cp bench's
servo deck) gives -58.0 deg at vs = 0.5 vdd, code 16, and -47.1 deg at code 0 for that netlist, so
the swing is the limit cycle of an unstable loop. Its period is about twice that of the loop's 54
MHz crossing, as for a swing limited by the amplifier's 4 uA tails on the 2 pF (not checked
further). The dummy-node buffer of that commit had 33.9 deg at vs = 0.5 vdd, code 0, and no loop
gain at code 16 with up held on (it could not source the idle dn current), a weak loop too, but not
the one that rang: the same held-on run on the pump of commit d8836da, with the servo's Miller
repair (notes: cp servo margin) and the old buffer, stays within 75.8 to 77.4 uA from 40 to 90 ns,
and on the pump with the new buffer (notes: cp dummy-node buffer) within 75.6 to 77.3 uA. The loop
gains came from the cp bench's servo and dummy-node decks at commit d9080ed, the held-on runs from
its static deck with up switched on and a 90 ns transient in place of the operating points. The cp
bench's charge-a-cycle run (20 cycles of real detector pulses, the divided edge 150 ps first, vs at
0.5 vdd, tt) swings by 20.7 fC on the pump of 0fbc6e9 (each cycle between -2.8 and -23.5 fC), by
0.219 fC on that of d8836da and by 0.207 fC with the new buffer, so its own check of at most 1 fC
catches this ringing. Whether the ringing also moved the settling run's offset was not run again.

Fix in the bench: each pulse pair is held for 24 cycles and its charge averaged over the last 20
(about four periods of the ringing), and the slope of the charge against the measured offset is
the pump current given to the model. The bench prints the largest cycle-to-cycle swing of the
charge as pump_q_swing_fc. The pump's own bench now prints the same swing over 20 cycles of real
detector pulses (charge_swing_fc, at most 1 fC).
