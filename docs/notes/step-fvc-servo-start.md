# step: the FVC servo takes about 1.5 us to start, longer than the settling run's hold

What failed: the settling run's deck first let the FVC's replica servo start with the bias and
meant to hold its nodes (vo, vr, vsrv) at their own values once settled. At tt, with vs held at
0.455 V, vo went to the 1.2 V rail at 150 ns and stayed there; vr rose from 0 V at about 2.5 mV a
reference cycle and was at 0.20 V after 480 ns.

Cause: at power-up vr sits at 0 V, far below vs, so the integrator drives vo to the rail, which
turns the servo's share of Isink (MPC) off. Only the replica's net charge, ifvc Tref less the fixed
part 2 ifvc tpi (about 6.4 fC a cycle into some 3 pF), then pulls vr up towards vs: about 180
cycles. In the product the servo runs from the chip enable through the bias wait, the band search
and the Kv calibration (several microseconds), so this start is not a fault of the circuit; it does
not fit a bench whose hold is a few hundred nanoseconds.

Fix: the bench's blocks run (bias_gen, cp at trim 16, fvc, ref_rx, pfd and dlf_phase, vs held at
the corner's guess) starts the servo as the fvc bench does (vr at vs, vo at vdd/2) and samples its
nodes once settled (vo moving under 1 mV in eight cycles), 500 ns after the bias has started, and
800 ns at ss_hot, where vo overshoots and comes back at about 0.3 mV a cycle after 500 ns. At tt it
read vo 0.513 V, vsrv 0.388 V and vr 1 mV above vs. The settling run first held the three nodes at
those values while its own bias started, let the servo run free, tracked it, and held the tracked
values for the last 30 ns before release. Since both runs start from an operating point with the
bias already at its working point, the settling run holds the three nodes at the blocks run's
values until release, and the variant lets them run free from 10 ns on. The blocks run now gives
the pump pairs first and samples the servo at 825 ns at every corner. In a run of 537 ns vo still
moved 3.2 mV at tt and 5.1 mV at ff_cold over the last eight cycles; with 825 ns it moved -0.80,
0.015 and 0.81 mV at tt, ss_hot and ff_cold.

Seen on the way: the integrator holds vr at vs through Cint, so a move of vs moves vo by (1 + Cvr /
Cint), about 13 times as much, before the servo pulls it back. After release at tt vs fell 12 to 19
mV during the pull-in and vo fell from 0.57 to 0.34 V, so Isink moved by the order of its own size
for some 100 ns. The behavioural FVC keeps Isink fixed.
