# fvc: the bench's run time against CI's budget

What failed: the fvc bench took 3995 to 4087 s of wall time a corner in CI at b1f13c3, against 60
CPU-minutes for all the own block benches together. At commit 4ae63db it used 1674 s of CPU at tt
(`python3 benches/fvc.py --corner tt`, its pool cut to one run at a time).

Cause: 650 reference periods of transient a corner at 2.3 to 2.8 s of CPU a period, in 13
decks of the converter with bias_gen, the pump, the filter and its phases. The vsel case alone was
208 periods, of which 80 settled the servo at vhi, and the trim case spent 40 periods settling the
servo at vmid before its step. Each rail case ran 80 periods where tt and ss_hot settle in 34 to
57.

Fix (commit 28864ca):

- The trim step follows the recovery from vss in the same deck, so the trim case needs no settling
  run of its own. The current into vs with run low is read in the 12 periods before that step, as
  it was in the trim case, and at the end of the recovery from vdd.
- The windows are set a corner, each some eight samples past the settling that it reads: 56, 72 and
  80 periods from either rail, 48, 80 and 48 at vhi, 96, 124 and 80 after the vsel step (tt,
  ss_hot, ff_cold), and 64 after the trim step.
- Two ngspice runs at a time instead of three.

| Corner | Periods before | Periods now | cpu_s now | time_s now |
|---|---|---|---|---|
| tt | 650 | 490 | 1490 | 750 |
| ss_hot | 650 | 582 | 1589 | 795 |
| ff_cold | 650 | 522 | 1677 | 852 |

The runs now are `python3 benches/fvc.py --corner C` at commit 28864ca (ff_cold at baeb1ef, with the
same bench), one bench at a time beside
other jobs. The machine's load moves the CPU time as much as the cut does: the run-high deck, the
same before and now, took 186 s at tt before and 214 s now, so 1490 s now stands for about 1300 s
under the load of the run before. ss_hot and ff_cold were not run at commit 4ae63db.

Tried and not kept:

- div replayed by a B source (pwl of time modulo the period) with the same points, so that they
  are no breakpoints. Each period took a fifth less CPU (the whole bench 1028 s at tt and 1255 s at
  ss_hot, commits a63bf1d and 526dec0), but vo's
  settled tail picked up a jitter of about 0.2 mV from one period to the next, and at ff_cold the
  run from vdd failed the settled check after 80 periods (last 8 samples span 0.258 mV).
- A maximum step of 200 ps instead of 50 ps, or reltol 3e-4 instead of 1e-4. Most of the points
  are at the edges, so the first saved a tenth; the second moved vo by 3.4 mV over 12 periods of
  the recovery from vss.
- The run-high case started after the settled run from vdd, as at a release. vs fell 10 mV at the
  release, vo still crept by 0.15 mV a period 48 periods later (tt, commit 3b1a096), and the balance
  read 129.7 MHz on that state, so the case runs 80 periods from the loop's start as before.

The bench stays at 25 to 28 CPU-minutes a corner. Its longest parts are read by checks that miss (the
vsel case, 128 to 204 periods, vs settling on the vpre buffer) or need a settled servo (run high, 80
periods, then five balance runs of 18).

Fix to try: the B source again, with breakpoints only at div's two edges (a PULSE source beside it
that sets them), so that its steps fall alike in every period.
