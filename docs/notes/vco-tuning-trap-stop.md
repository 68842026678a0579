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

At ff_cold and 105 C, once the dividers' and outbuf's cascodes were in (commit dcf35be), the pilot
on band 0 stopped with gear as well, 0.41 ns after the start in bias_gen's xq1, whose VBIC
temperature limiting had received NaN. The same deck with the earlier dividers and buffer ran
through, and so did each variant with only part of the change, so the stop follows small changes
anywhere in the deck rather than one device. The same deck with gear at half the step runs
through (1119 points). Fix: a point that gear also stops gets one more try with gear at half the
step (commit 14dc410), and python3 benches/tuning.py --corner ff_cold --temp 105 then ran to its
end at that commit.
