# fvc: the servo and the 64-cycle servo wait

With en high and run low, as through preset, the servo's integrator output vo must settle after the
pump's trim is written (code 16 to 10, about 1.5 to 1.0 uA of ifvc, the design review's R-11) within
the sequencer's servo wait of 64 reference cycles, 512 ns (architecture, section 5). Settled means
that vo, sampled once a reference cycle, stays within 0.5 mV of its final value (about 0.1 % of
Isink). A start from either rail only happens at enable, where the bias wait alone gives the servo
1024 ns, so those two cases are held to 1024 ns.

What failed: after the trim step the servo took 630.8 ns at ss_hot (tt 470.8, ff_cold 263; fvc
bench before commit f4595d7).

Cause: the servo's time constant (Cint 0.25 pF against MPC's 8 to 14 uS and tpi, about 100 ns) and
two lags inside its loop were of one size. The integrator amp holds vr at vs only as fast as CVR
(3 pF) over its input pairs' transconductance, about 30 ns, and the sinks' gate vsrv followed MPC's
current with CSRV (2 pF) over MNC's transconductance, about 42 ns at ss_hot. At ss_hot the response
overshot and rang down for several hundred nanoseconds.

Fix (commit f4595d7). Cint 0.15 pF (time constant about 60 ns by hand); CVR 1 pF and the amp's tails
24 uA, so that the amp's lag is under 10 ns; and no capacitor on vsrv beyond the three gates of the
larger sinks (about 0.9 pF). A first cut kept 0.5 pF on vsrv with Cint 0.125 pF: with the new sinks'
gates the lag on vsrv was then near the servo's own time constant, and at ss_hot vo rang with a
period of about 300 ns, overshooting by 148 mV from vss (recovery 544 ns from vss, 632 from vdd and
503 after the trim step; python3 benches/fvc.py --corner ss_hot on the working tree ahead of commit
f4595d7). The sinks also stay on between pulses now (keep-alive switches, notes: fvc main-to-replica
mismatch).

Results (the fvc bench, `python3 benches/fvc.py --corner C`, at commit d299374):

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| recover_low_ns (from vss) | 272 | 360 | 160 | 1024 |
| recover_high_ns (from vdd) | 336 | 448 | 208 | 1024 |
| recover_trim_ns | 398.8 | 366.8 | 390.8 | 512 |
| trim_shift_mv | 50.1 | 33.5 | 66.6 | |
| balance_mhz_servo | 126.0 | 127.1 | 124.8 | 121.1 to 128.9 |
| balance_mhz_open | 111.3 | 103.7 | 112.0 | |
| run_off_leak_fa | 26700 | 224900 | 16400 | -200000 to 200000 |
| run_shift_mv | -1.94 | -1.63 | -1.71 | |
| tpi_ns | 2.222 | 2.641 | 1.894 | |
| isink_ua | 5.45 | 4.20 | 7.05 | |
| q_net_fc_125 | -0.005 | -0.034 | -0.006 | |
| time_s | 501 | 493 | 581 | |

The current into vs with run low misses at ss_hot (listed; notes: fvc main-to-replica mismatch).
The bench now runs on the real cells (design review R-9), and it judges each run's settling by
its own samples; the run high starts from the loop's start values, which are this bench's settled
figures. With the filter released instead of a held vs, vs and vo settle together for some 400 ns
after run rises: the servo's coupling pulls vs back by about 2 mV after the release's dip.

The open balance (vsrv held at its settled tt value) reads 111.3 MHz at tt, where it should
match the servo's 126.0 MHz. The same hold on the FVC alone with ideal stimuli gives the free
servo's current within 4 nA, and the open runs are read 48 to 144 ns after the filter's release,
while vs still moves; the cause was not found. No check reads this figure.

The servo's coupling to vs. The amp holds vr at vs through Cint, so a step of vs moves vo by up to
(1 + CVR / Cint), 7.7 times now against 13 before, and the servo then pulls vo back. A 10 mV step of
vs at tt, on the FVC alone (run high, ifvc 1.514 uA, ref and div as ideal aligned pulses, vs held by
a source; hand decks, not kept), gave over the 400 ns after the step:

| Circuit | vo just after the step, mV | Charge into vs, fC |
|---|---|---|
| commit 4196a03 | +19.7 | +32.5 |
| commit f4595d7 | +45.3 | -28.3 |

The servo's own share scales as (Cint + CVR) times the step, 3.25 pF before and 1.15 pF now, of the
sign that moves vs further, and it returns at the servo's faster rate. The rest, of the sign that
pulls vs back, is the sinks' drain node, which now swings between vs and the keep-alive level at
each pulse. The whole-loop benches (cycles, power) have not run on the repaired FVC.

The run-high case, started from the loop's start values with the filter released, was bounded at 64
reference periods. On a clean clone at commit 7c94ce9 (the pump's sink pair at 16u/2u by then) it
ended unsettled at tt, its last eight samples of vo spanning 0.255 mV against 0.25: vo and vs
settle together on the released filter with a time constant of about 110 ns. The window is now 80
periods; `python3 benches/fvc.py --corner tt` then ran through (502 s on an idle machine).

## After a vsel step

After Kv calibration the sequencer returns vsel from vhi to vmid and writes the trim, and the servo
wait of 64 reference cycles (512 ns) then covers both. The bench's vsel case holds run low at vhi
for 80 periods and then steps vsel to vmid, so vs follows vpre down by 0.2 V through the preset
switches. vo follows vs through Cint about 7.7 times as far, so it falls from 0.573 V to 0.141 V at
tt (83 ns after the step), and then comes back as vs settles. vo's settled value at vmid is about 93
mV below its value at vhi.

What failed: the servo took 630.8 ns after the step at tt and 846.8 ns at ss_hot, against the wait's
512 ns (`python3 benches/fvc.py --corner C` at commit 43de26b; a first run at commit 1430553, with
48 periods at vhi, gave the same figures and stopped at ss_hot because vo had not yet settled at
vhi). vs itself came within 0.5 mV of vmid only 510.8 ns (tt) and 742.8 ns (ss_hot) after the step,
on the vpre buffer charging the filter's 104 pF, so no servo can meet the wait from this step. At
ff_cold the servo took 446.8 ns and vs 334.8 ns, within the wait. The case is the bench's longest
run (208 periods): the whole bench took 2223 s at tt on one thread, and 1187 s (ss_hot) and 1249 s
(ff_cold) on two, with other jobs on the machine. The bench's other figures stay within 0.6 MHz and
10 pA of the table above. The windows are now set a corner, 96, 124 and 80 periods after the step
(notes: fvc bench's run time).

Fix to try: a servo wait after Kv calibration that covers the vpre buffer's settling and then the
servo's own (128 cycles would add 0.5 us to the 9.8 us lock-time budget), or a vpre buffer that
settles a 0.2 V step well within the wait. The servo's own part would shrink with CVR returned to vs
(vo then follows vs about 1:1), but that change makes the bench misread the current at vs (notes:
loop settling tail).
