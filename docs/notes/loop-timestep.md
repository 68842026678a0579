# loop: "timestep too small" in the whole loop, with the HBT's temperature at NaN

What failed: whole-loop runs stop with the time step cut to 1.9e-23 s, at a time that repeats
exactly when the same deck is run again but moves with any change of the deck or its options.

| Run | Options | Stopped at | Trouble with |
|---|---|---|---|
| ff_cold, start-up | Sparse, chgtol 1e-16 | 94 ns | node xcore.xbias.s1 |
| tt, start-up | KLU, default chgtol | 133 ns | node xcore.xbias.s1 |
| ss_hot, start-up | KLU, default chgtol | 225 ns | xcore.xbias.xq1 (npn) |
| tt, power bench | KLU, chgtol 1e-16 | 751 ns, 408 ns after the release | xcore.xring.xqlt3 (npn) |
| ss_hot, cycles bench | KLU, chgtol 1e-16 | 376 ns, in the first ten cycles | xcore.xbias.xq1 (npn) |
| ss_hot, start from the operating point with en high, vctrl held at 0.33 V | KLU, chgtol 1e-16 | 26.87 ns, 11 ns after the ring's last kick | xcore.xbias.xq1 (npn) |
| ss_hot, cycles bench started from the operating point | KLU, chgtol 1e-16 | 272.7 ns, 3.9 ns after the second release | xcore.xbias.xq1 (npn) |
| ss_hot, the same bench with the servo's guesses moved by 0.1 to 0.3 mV | KLU, chgtol 1e-16 | 280.7 ns, 11.9 ns after the second release | xcore.xbias.xq1 (npn) |

On the tt deck that stopped at 133 ns, each of these was tried alone (runs of 140 ns by hand):

| Change | Result |
|---|---|
| itl4 = 50 | same stop at 133.437 ns |
| Sparse in place of KLU | stop at 127.3 ns, node xcore.xbias.s1 |
| gmin = 1e-10 | stop at 127.9 ns, xcore.xring.xqlt3 |
| reltol = 5e-4 | stop at 131.2 ns, xcore.xring.xqlt3 |
| xmu = 0.45 | stop at 139.4 ns, xcore.xring.xqlt3 |
| chgtol = 1e-16 | runs through 140 ns |

Cause: not settled. The circuit is in an ordinary state when it happens (the ring's last stage, its
latch tail and the self-heating rise of three of its npn were all smooth and within 1.5 K up to the
last point). The log of the failing runs says "The temperature limiting function received NaN",
which the kit's VBIC model prints when the thermal node of a self-heating npn (selft = 1 in the
kit's npn13G2) gets no number from the Newton step; the kit's issue tracker has the same message on
another design ("Transient simulation converges on one computer but not on another"), where
switching self-heating off (selft = 0 on the instance) let it simulate.

The same start from the operating point ran through 40 ns at ss_hot with method = gear (255 s wall
for 40 ns, 125 time points a ns while the ring starts, against 104 a ns with trap at tt over the
first 120 ns). At ss_hot the start with trap and vctrl held at 0.46 V and then 0.450 V ran through
the failing time in every later run, so the stop is again a matter of where the steps fall, not of
the circuit's state. The cycles bench at ss_hot, started so, then stopped 3.9 ns after its second
release, its first ten cycles done, and a second run with slightly other guesses for the servo
stopped 11.9 ns after its second release. Both stops came within 12 ns of a release that follows a
re-hold of the filter and the servo; why the second release at ss_hot is the weak point was not
found in the time.

The cycles bench at ss_hot was then run once with method = gear in place of trap (the deck
otherwise the same, a wrapper outside the bench). The held vctrl moved from 0.4498 V to 0.4609 V
(at 0.4498 V the divided period was 32 ps long, the ring 0.4 % slower than with trap), and the run
reached 153 ns in 19.4 minutes, about 7.6 s a simulated ns against 4.7 s for the trap run that
stopped at 272.7 ns, under the same load. It was stopped there, since it could not have finished
in the time left, so whether gear avoids the stop stays open; at that speed it would also not fit
CI's time.

Every start from the operating point also prints "The temperature limiting function received NaN"
once, during its dynamic gmin stepping, and then converges; the log scan does not take that line
for an error, and the transient's own stop is still caught as "timestep too small".

Fix: none yet. The loop deck keeps chgtol = 1e-16, which moved the tt start-up failure away and
costs about a third more time points than the default. A run that meets the failure fails, as the
log scan requires. Turning self-heating off on the loop's npn would be a change to the cells and
would move the ring's frequency, so it stays open.

After the block repairs (the pump's sink pair, the FVC, the CML tails' cascodes and the ring's cb
capacitor) the stop moved to tt: on a clean clone at commit 2d7b90b the power run and the first
cycles run at tt both stopped at 181.2 ns, during the search before the first release, with trouble
in the ring's bias npn xring.xqb; the cycles runs at ff_cold released and ran on. Fix: a run of the
loop deck stopped so is run once more at a 12 ps maximum step in place of 15 ps. The deck finds
its own held vctrl again, so the ring's step error is taken up as before; the rerun costs the time
to the stop.

That rerun at 12 ps passed 181 ns at tt and released (sign-off run on a clean clone at commit
89aa3d6), but the cycles bench's second run then stopped at 370.5 ns, 7 ns after its release, with
trouble at bias_gen's enable node xcore.xbias.enhb; its first run and the ff_cold runs went through.
At ss_hot the cycles runs stopped at both steps, the 12 ps one at 30 ns in bias_gen's xq1. So the
rerun moves the stop and does not remove it. Still to try: the release's edges (run and preset)
slower than the 50 ps of the bench, a wire-load capacitance on bias_gen's level-shifter nodes, and
gear for the ten cycles alone after a trap start.
The power run at tt in the same sign-off run, rerun at 12 ps, released at 370.8 ns and stopped at
538.7 ns in the ring's xql2b.

The decks of that sign-off run at commit 89aa3d6 were run again by hand at a 15 ps step, one
change each (power at tt, then the cycles runs that had stopped):

| Deck | Change | Result |
|---|---|---|
| power, tt | none (trap) | stop at 199.97 ns, in the search, xcore.xbias.xq1 |
| power, tt | every npn with self-heating off (selft = 0 in a copy of the kit's model file, outside the project) | stop at 193.67 ns, xcore.xbias.xq4 |
| power, tt | trtol = 1 | released at 364.0 ns (stopped by hand after it) |
| power, tt | method = gear | released at 364.9 ns and ran its 250 ns bound to 614.9 ns |
| cycles run 2, tt | method = gear | ran through, 28 ring cycles each divided cycle, pull 67.0 ps |
| cycles run 1, ss_hot | method = gear | ran through, 28 ring cycles each divided cycle, pull 82.9 ps |

So self-heating is not the cause: with it off the stop stays, and the temperature limiting line
was a symptom. Gear ran at the speed of trap here (about 3.5 s a simulated ns under a load of eight
runs; the earlier 7.6 s at ss_hot was measured with the machine more loaded). Fix: the whole-loop
deck runs with method = gear; the 12 ps rerun stays for a stop. Gear's damping moves the held
control voltage at tt from 0.7204 V (trap) to 0.7300 V for the same frequency, about 0.25 % of the
ring's frequency, which the deck's own search takes up.
