# model: the /2 stages divided by 8 (XSPICE flip-flop delays)

What failed: the first closed-loop run of the behavioural model gave a divided clock of 31 MHz
instead of 125 MHz; vs ran to the rail and vctrl climbed.

Cause: an XSPICE d_dff's clock-to-output delay is clk_delay plus rise_delay (or fall_delay), and
rise_delay and fall_delay default to 1 ns. Setting clk_delay alone left 1 ns on every output, so
the toggle flip-flop of each /2 stage sampled its own stale qb for several 286 ps clock cycles.

Fix: every d_dff in model/ sets clk_delay (and set_delay, reset_delay where used) to the
intended delay less 1 ps, and rise_delay = fall_delay = 1 ps; every other gate and bridge sets its
delays explicitly. After the fix the loop locks at 125.000 MHz.
