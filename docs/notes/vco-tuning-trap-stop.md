# tuning: trap stops on band 0 at tt and 105 C

What failed: in the sign-off run on a clean clone at commit 07aa283 the tuning bench at tt and
105 C stopped in its pilot: the point on band 0 at vdd/2 met "timestep too small" 0.43 ns after the
start, in the ring's tune diode xring.xqt on the first try and in bias_gen's xq1 on the retry with a
smaller step, both self-heating or VBIC npns whose temperature limiting received NaN. The other five
runs of the bench went through.

Cause: the trapezoidal rule's ringing on the kick into a slow band; the same deck by hand stops the
same way with and without bias_gen's nodeset, and runs through with gear (a deck copied from that
run, 432 points).

Fix: a point stopped that way gets one more try with a smaller step, as before, and then one with
gear. Gear is used only for a point that trap cannot run; how far its damping moves a point's
frequency against trap was not measured.
