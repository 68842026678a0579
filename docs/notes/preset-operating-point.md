# preset: no operating point with the detector running

What failed: the preset bench's second deck (the dlf's step and ripple on running phases) stopped
at its operating point with "Timestep too small, initial timepoint" in bias_gen's xq1, after gmin
and source stepping had failed, at reltol 1e-3 and 1e-4. The last node voltages were all NaN.

Cause: the detector's run input was high at the operating point. Its two TSPC flip-flops then
have no defined state, the Newton iteration leaves them, and the first iterate already sends NaN
into the HBTs' self-heating ("the temperature limiting function received NaN"). Removing the
dlf, the packet source or bias_gen's first guess did not help. The pfd bench's deck, with the
same blocks and bias_gen enabled but the detector's run low at the operating point, converges
with dynamic gmin stepping. The detector's mismatch deck failed the same way until it did the
same.

Fix: in both decks run is low at the operating point, which holds the flip-flops in reset, and
rises at 1 ns, before the first reference edge (a bench hold released before anything is
measured). The operating point then converges with dynamic gmin stepping at tt. bias_gen's core
also gets the lock benches' working-point values as a first guess.
