# pfd: en_hold_ok read 0 at ss_hot

What failed: benches/pfd.py printed en_hold_ok = 0 at ss_hot (1 at tt and ff_cold).

Cause: the check for en falling while up is high looked at up from 0.5 ns after en fell. At ss_hot
the path en -> and2 -> reset inverter -> flip-flop -> pfd_drv takes about 0.48 ns, the same as
the detector's own reset (up_w_ps = 477.6 at ss_hot then), so up was still at 1.02 V at the window's
first point. en is a static control (preset, DR-6), so the latency is no fault; the window was.

Fix: the check now starts 1 ns after en falls (the reset latency is under 0.5 ns at every corner);
the en-low-throughout instance still requires up, dn below 0.1 vdd and upb, dnb above 0.9 vdd at
every point.
