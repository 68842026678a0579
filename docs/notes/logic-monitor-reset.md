# logic: no reference stayed set after a disable

What failed: in the logic's top-level testbench the reference was stopped while locked, the host
disabled the PLL, and the reference came back. STATUS[2] (no reference) stayed set for as long as
the PLL stayed disabled.

Cause: the reference monitor runs on the divided clock, and with en low the oscillator and so the
divided clock stop. The monitor had set no reference while the reference was away and had no
clock left to see it return.

Fix: the monitor is held in reset while the host's enable is low (its own reset synchroniser on
the divided clock, released once enable is set again). A disabled PLL reports no reference only
through the host-side check, which flags an enable that the reference domain does not answer
within 256 hclk cycles. The testbench now checks that STATUS[2] clears after the disable.
