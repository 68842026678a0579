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

## Second cut (commits 4c1dfdc, 52fac08)

What failed: 1491 to 1894 CPU-s a corner at commit a9d9e43, against about 900 that CI can give it.

Fix:

- The vsel case starts from vo and vr settled at vhi, this bench's own at each corner, not from
  the loop's start (60 to 100 mV away in vo; vr was set at vmid + 0.2 V, which is 1 to 9 mV off vs
  at vhi). The operating point still kicks vo by some 4 mV, settled within 20 to 30 periods: 32, 40
  and 32 periods at vhi (tt, ss_hot, ff_cold) instead of 48, 80 and 48. A first cut at 24, 32 and
  24 with vr as before left ss_hot unsettled at vhi (last 8 samples span 0.700 mV, commit 4c1dfdc).
- KLU in the replayed runs. With the same div it gives the same figures as Sparse to the log's
  seven digits (the run from vdd at tt: i_off 2.806874e-11 A on both, 4 % less CPU). The divider's
  runs stay on Sparse: there KLU moved div's recorded falling edge by 0.35 ps, and
  run_off_leak_fa by 12 pA with it.

Every figure is as before at all three corners but vsel_shift_mv (tt -92.5 to -92.47,
ss_hot -96.11 to -95.93; no limit), since vo at vhi is now read on a tail 0.2 to 0.4 mV from where
the old window read it.

| Corner | periods before / now | cpu_s before | cpu_s now | time_s before | time_s now |
|---|---|---|---|---|---|
| tt | 499 / 483 | 1766.9 | 1641.4 | 899.4 | 829.0 |
| ss_hot | 591 / 551 | 1664 | 1815.2 | 836.1 | 910.4 |
| ff_cold | 531 / 515 | 1691 | 1875.9 | 862.2 | 949.8 |

`python3 benches/fvc.py --corner C`: before at a9d9e43 (tt) and the datasheet's runs at 821c6bd
(ss_hot, ff_cold; the same bench, and at tt the same figures as a9d9e43); now at 52fac08. The runs
shared the machine with other jobs (load 1.5 to 5 on 8 cores), which moves a deck's CPU time by 10
to 20 %: the run-from-vdd deck, the same in every run at a corner, took 187 s and 172 s at tt, and
the now runs at ss_hot and ff_cold took more CPU than the datasheet's with fewer periods. The cut
itself is the vsel deck's periods at the rate of that deck: some 50, 110 and 55 s (tt, ss_hot,
ff_cold), and KLU's 4 %.

Tried and not kept (tt, one deck at a time on the baseline's div):

- A maximum step of 100 ps: the leakage read after the run from vdd went from 28.1 to 9.5 pA, and
  the mean current at 120 MHz with the servo from 99.5 to 108.2 nA (0.15 MHz of balance).
- Run high from this bench's own settled vo and vr: the release still drops vs, by 6.6 mV against
  4.4 mV from the loop's start, the tail is as long, and vs ends 3.6 mV lower. The case keeps the
  loop's start and its 80 periods (at 72 its last samples span 0.25 mV).
- Shorter balance runs: at 18 periods the mean current at 120 and 130 MHz still moves by 12 to
  15 nA a period of the run, some 0.2 MHz of balance.
- Shorter windows after the trim and vsel steps: vo still creeps there, so each recovery reads
  shorter with its window (trim 358.8 ns at 56 periods, 382.8 at 64; vsel 598.8 ns at 86, 630.8 at
  96). Of the runs from the rails only the one from vss is flat (272 ns from 46 periods on); the
  one from vdd needs its 56.
- .nodeset lines from a first run's operating point: the same solution in 47 iterations instead of
  1304, but that saves at most 3 s a run, none at vhi (the bias differs there) or at 105 C.
- PWL_TOL of 10 mV (24 points, not 37): 10 % fewer iterations but 2 % less time; a .save of the
  written vectors only: no less time.

What remains is the simulated time that the checks read, some 480 periods at tt at 3.3 s of CPU a
period: device evaluation is 88 % of a run (some 500 PSP transistors of the converter, the pump, the
filter and its phases). 900 CPU-s a corner would need some 270 periods, or a cheaper period.

Hazard: run_off_leak_fa is not settled in the step size or in div's replayed edges at the 10 pA
level (above: 0.35 ps on div's falling edge moved it by 12 pA), against its limit of 200 pA, which
it misses at ss_hot (226.7 pA).
