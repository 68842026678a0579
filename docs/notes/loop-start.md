# loop: the whole transistor loop found no operating point with en high

What failed: the first whole-loop deck (every block of pll_core on transistors, en high from t = 0,
.ic on the filter's nodes) stopped at the operating point: dynamic gmin, true gmin and source
stepping all failed, and the log ended "Timestep too small; trouble with xcore.xbias.xq1"
(bias_gen's first core transistor). Each half of the loop found its point alone, and so did any
subset with one of ref_rx, pfd or dlf_phase added to the vcc blocks; all together did not. Options
tried and dropped: itl1, gminsteps/srcsteps (which also broke bias_gen alone), gmin 1e-10 and 1e-9,
rshunt 1e6..1e9, gear, and .nodeset from a converged subset. Self-heating off in bias_gen (the
5-terminal npn) did not help either.

Cause: the self-biased bias cores (two feedback loops with start-ups) plus some thousand floating
TSPC and latch nodes give Newton no path from its first guess; each part converges from a good
guess but the whole does not.

Fix, first: the deck started the loop as the product starts, with the operating point taken with en
low, the supplies rising in 2 ns and en at 3 ns. That start costs 200 to 250 ns of simulated time
before the bias is up (icc reaches 7.6 mA at about 200 ns at tt).

Fix, now: with the bench's holds closed (the filter's four nodes by ideal switches, and the FVC
servo's vo, vr and vsrv at their start guesses) the operating point with en high converges at every
corner after dynamic gmin stepping, in about 5 s at tt, with rshunt = 1e8 giving the TSPC nodes a
DC path (the divider's note on the chain's operating point). The deck now starts from it, with the
supplies and en high at t = 0, and kicks the ring from 1 ns.

The bias from this operating point is the bias of the ramped start. With the ring running and vctrl
held at 0.454 V at tt:

| Start | Time | icc | idd | Divided period less 8 ns |
|---|---|---|---|---|
| operating point, en high | 16 to 115 ns | 7.645 mA | 0.96 mA | +254 to +266 ps |
| supplies and en ramped | 300 to 450 ns | 7.633 to 7.640 mA | 0.95 to 0.98 mA | -1 to +2 ps |

The ring is 3.2 % slower from the operating point at the same vctrl, and steady over its first
100 ns. The operating point puts the bottom plates of every bank capacitor at 0 V (rshunt is their
only DC path), where the ramp lifts the plates of the off bits with the outputs and leaves them to
leak down over microseconds (the bank's note, on switches that never turned on), so the ramped ring
was fast by the plates' smaller junction capacitance and slowed as they leaked. The held vctrl
that the search finds moves accordingly, from 0.454 V to 0.539 to 0.540 V at tt (0.450 V at ss_hot,
0.596 V at ff_cold), near the tuning bench's 0.536 V for band 24 at tt.

## How the loop deck starts and releases the loop

The whole start is one ngspice run (benches/loop.sp), whose control script stops the transient,
measures, alters the bench's sources and resumes.

| Step | What the deck does |
|---|---|
| operating point | Ideal switches hold the filter's four nodes (vs, vctrl, Cc, Cf) at a held voltage, and the FVC servo's vo, vr and vsrv at a start guess (vr at the held vs). The supplies and en are high. Run is low, so the detector and the FVC's main path are off. A 100 uA kick into one ring node every 5 ns ends at 20 ns. |
| 30 ns | Windows of four divided edges, 5 ns after any change of the held voltage, give the held drift (divided period less Tref) and the servo's averages over the last cycle. |
| search | The held voltage is corrected by secant on the last two windows (the first step assumes 0.33 fvco a volt), with vr's hold following it, until the drift is at most 2 ps a cycle. The servo stays held meanwhile, because a step of vs moves the free servo's vo about eight times as far (vr follows vs through Cint). |
| servo | The servo is let free in the first window whose drift is met, and held again at its own averages in a window where vo has moved at most 0.5 mV since the last window and the drift is still met. A window that misses the drift corrects the held voltage again. |
| alignment | The delay from the source's edge to ref at the detector is measured (ref_rx's own delay is printed), and the source's PULSE delay is altered so that ref falls on the predicted divided edges less the wanted offset. The move is made 0.5 ns after the old source has fallen, and the new source's first edge comes at least 0.5 ns later, so no short pulse is made. The offset of the first new pair is measured. |
| release | In that same cycle the holds open, 2 ns before run rises on ref's falling edge. |

The start guesses per corner (band, held voltage, servo's vo and vsrv) are a table in
benches/lib/loop.py; the deck finds and prints its own values.

Two facts of the circuit shape the release. While run is low the detector is held in reset, so
dlf_phase, which is clocked by the end of the detector's reset, makes no pt, p1 or p2 at all: the
deck checks that no phase was high in the held cycle before the release. Run rises on ref's
falling edge rather than its rising edge because that edge is 4 ns from both edges of a pair: with
the reference early, a run raised just after ref's rising edge would let the detector see the
divided edge alone and pump down for a whole cycle.
