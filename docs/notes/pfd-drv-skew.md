# pfd: up and upb crossed 11 to 15 ps apart

What failed: with pfd_drv's always-on pass gate at nmos 1u / pmos 2u, benches/pfd.py printed
compl_skew_ps = 11.0 at tt, 14.6 at ss_hot and 7.6 at ff_cold: upb (pass gate and one inverter)
moved before up (two inverters) on both edges, so the pump's complementary switches were both off,
or both on, for that long each pulse.

Cause: the pass gate was faster than the first inverter driving the 2u/4u output inverter. With
0.5u/1u it was slower instead, by 25 ps on the rising edge and 16 ps on the falling one (hand deck
at tt).

Fix: pass gate nmos 0.8u / pmos 1.6u: upb lags up by 3 ps on the rising edge and leads it by 4 ps
on the falling one at tt (hand deck). benches/pfd.py then printed compl_skew_ps = 3.9 at tt, 4.2 at
ss_hot and 2.4 at ff_cold.
