# step: the behavioural divided clock drifted 40 ps while the filter was held

What failed: in the first settling runs at tt the oscillator-and-divider block (model/divosc.va)
was a state pair turning at the divided frequency, with vctrl held at the fit's lock voltage. Over
the 400 ns hold its divided edge moved 37 ps against the reference, with about 10 ps of scatter
from edge to edge. In the behavioural loop alone the same block first drifted the other way, by
9 ps over 480 ns.

Cause: two errors of the block. The trapezoidal rule runs a rotating pair slow by (w h)^2 / 12
for a step h; at 125 MHz and the settling run's steps of 20 to 50 ps that is 2e-5 to 1.3e-4, and
it changes from cycle to cycle with the step pattern of the pump side. The soft clamp of the
control range (a smooth max and min, as in vco.va) moved vc by about 0.16 mV in mid-range, so the
block ran about 2e-5 fast at the held voltage, where the fit gives exactly the reference.

Fix: the pair turns k = 8 times slower than the divided clock and the divided phase is k times
its angle, which brings the rule's error down by k^2, to about 2e-6 at 50 ps steps. The limits
are now exact in mid-range (vc equals vctrl, a parabola rounds each limit). The block also has
its own output capacitance, so the time step follows its edges. After the fix the held edge moved
0.8 ps in 480 ns in the behavioural loop and stayed within 3 ps of its place over 320 ns of hold
in the settling run at tt.
