# vco_ring and vco_ctl: a short disable left both bias filters without their fast charge

What failed: the fast-charge timers of vco_ring (CTM, 8 pF) and vco_ctl (CY, 3.2 pF) were pulled
down only by MTR and MRY, 0.3u/80u hv nmos of about 0.36 uA. After en fell they needed 20 to 45 us
before charge and hold could run again (design review R-20). The start-up deck below, run on that
design at tt, band 24, found these errors at the first count after a re-enable:

| Disable | Tune current | Main tail | Latch tail |
|---|---|---|---|
| 2 us | -57.65% | -33.54% | -33.54% |
| 20 us | -0.32% | +3.99% | +3.99% |

After 20 us vco_ctl's y (1.36 V at most) had bled down, but the ring's timer (2.45 V) had not, so
charge ran without hold.

Cause: the bleeds were the only reset, and they must stay weak against the 1 to 3.5 uA that
charges the timers while en is high.

Fix: bias_gen brings out enhb, the level shifter's output that sits at vcc while en is low. An hv
nmos of 1u/0.45u across each timer capacitor, MTE across CTM and MRE across CY, has its gate on
enhb. At tt CTM falls from 2.45 V to 0.1 V within 80 ns of en falling, and y within 23 ns. When
off, each device leaks only pA. MTR and MRY stay as bleeds. After a re-enable the sequence runs
as it does at the first start: charge ends 2.01 us, hold 4.37 us and vco_ctl's fast divider
3.28 us after enable, against 2.18, 4.53 and 3.45 us the first time.

## Test

The start-up deck of the vco_noise bench now adds two disables, of 2 us and of 20 us, each
starting 7.8 us after the enable before it. It reads the tune current and stage 1's tails at the
first count, 1.09 us after each re-enable, and compares them with the final values of the first
start. The project's tests hold all six figures within 1%.

`python3 benches/vco_noise.py --corner C`, at commit 75f9400 for tt and e5b4c2a for the other two
corners (later commits change only comments in the bench):

| Corner | Tune, 2 us | Tails, 2 us | Tune, 20 us | Tails, 20 us | First start: tune, tails |
|---|---|---|---|---|---|
| tt | -0.30% | -0.05% | -0.32% | -0.06% | -0.40%, -0.06% |
| ss_hot | -0.38% | +0.15% | -0.48% | +0.13% | -0.73%, +0.07% |
| ff_cold | -0.62% | -0.09% | -0.63% | -0.09% | -0.66%, -0.09% |

The deck's largest step is 50 ns, and the step follows the truncation error, so it runs long
while en is low. Against 2 ns throughout, the counts moved by at most 0.02 points at tt and
ss_hot, and the deck's CPU time fell from 47 to 10 s at tt.

Not covered: a disable shorter than the reset itself (under about 0.1 us) leaves the timer
partly charged.
