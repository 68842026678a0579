# fvc: the servo misses the 64-cycle servo wait at ss_hot

What failed: with en high and run low, as through preset, the servo's integrator output vo is
started at either rail, and in the run from vss ifvc then steps from its code-16 value to its
code-10 value (1.48 to 1.0 uA, the design review's R-11). The time until vo, sampled once a
reference cycle, stays within 0.5 mV of its settled value should be at most the sequencer's servo
wait of 64 reference cycles, 512 ns, after the trim step (architecture, section 5). A start from a
rail only happens at enable, where the bias wait alone gives the servo 128 cycles (1024 ns) and the
band search and Kv calibration follow before any release, so those two cases are held to 1024 ns.
The trim step misses at ss_hot (fvc bench, `python3 benches/fvc.py --corner C`):

| Corner | From vss, ns | From vdd, ns | After the trim step, ns |
|---|---|---|---|
| tt | 472 | 624 | 471 |
| ss_hot | 792 | 848 | 631 |
| ff_cold | 424 | 456 | 263 |

Cause: the servo's own time constant and two lags inside its loop are of one size. The integrator
(Cint 0.25 pF) turns the replica's net charge into vo, and vo sets Isink through the degenerated
MPC at about 8 to 14 uS (from the trim step's move of vo, 84 to 113 mV for about 0.7 to 1.6 uA of
the servo part). With tpi that gives, by hand, a time constant of about 85 to 115 ns at every
corner. The integrator amp holds vr at vs only slowly, since CVR (3.3 pF at ss_hot) over the two
input pairs' 120 uS is about 30 ns, and the sinks' gate vsrv follows MPC's current with CSRV over
MNC's transconductance, about 42 ns at ss_hot (52 uS), 26 ns at tt and 16 ns at ff_cold. At ss_hot
the response overshoots by 13.5 mV after the trim step's 84 mV and by 20.5 mV from vss, and rings
down for several hundred nanoseconds. At ff_cold it does not overshoot. From vdd, MPC is off and
only the fixed part of Isink (two ifvc units) works against the source, so at tt vo falls by only
1.3 to 1.9 mV a nanosecond between 30 and 260 ns.

The 0.5 mV band is tighter than it looks: at the measured servo gain it is about 4 to 7 nA of
Isink, under 0.1%, or about 0.1 ps of offset at release. One percent of Isink is about 6 mV of vo.

Tried and not kept, on copies of the netlist run through the same bench. Amp tails doubled and CSRV
cut to 0.5 pF: at ss_hot the response no longer overshoots, but the servo's own time constant
remains, and the recoveries read 745, 897 and 704 ns (from vss, from vdd, after the trim step). The
same with Cint halved: ss_hot recovers in 305, 441 and 296 ns, but at ff_cold the run from vss
takes 633 ns and the run from vdd is still moving by 0.9 mV at 1 us, and the ripple on vsrv grows
from 0.6 to 2.4 mV peak to peak at ss_hot, about 2.4% of Isink.

Open: a servo that meets the wait at every corner needs a time constant near 50 ns with its lags at
a fifth of that, and no more ripple on vsrv. Two routes are a servo gain set by a resistor rather
than by MPC's transconductance, with the amp and vsrv poles moved out together, or a vo sampled
once a cycle at a fixed phase so that the lags no longer filter the ripple. A longer servo wait
(128 cycles, 1.02 us, which every case measured here meets) would cost 0.5 us of the lock-time
budget (architecture, section 5). The bench's checks stay at 0.5 mV, with 512 ns after the trim
step, so ss_hot stands as a listed miss until the servo is mended with the block repairs. What a
residue costs at release is measured by the step bench's trim variant (trim_release_offset_ps).

Also measured: with run low the current into vs is 16 pA at tt, 89 pA at ss_hot and 7 pA at
ff_cold. When run rises on a ref edge, the servo's settled vo moves by 2.9 mV at tt, 1.9 mV at
ss_hot and 3.3 mV at ff_cold, 0.3 to 0.6% of Isink, which the servo takes up after release.
