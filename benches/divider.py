#!/usr/bin/env python3
"""Bench divider (design review DR-1): the feedback divider chain at one corner, at 1.25x the fastest
band that this bench measures itself.

1. fmax: vco_ctl + vco_ring on band 31 at vctrl = vdd, at the corner and temperature of the run,
   loaded as in the chain (and as in the tuning bench) by the first cml_div2's and the outbuf's input
   pairs, every bias an ideal 100 uA from vcc (until bias_gen exists). Kicked into oscillation, run
   FMAX_TSTOP, and timed from the rising zero crossings of outp - outn after FMAX_SKIP. Its swing a
   side and high level are measured over the same window, and the loading cml_div2's output is
   checked to divide the real ring by exactly 2.
2. The chain cml_div2 -> cml_div2 -> cml2cmos -> divm, driven by an ideal differential CML sine:
     fast   f_test = 1.25 x fmax, 300 mV peak to peak a side, high at vcc less 20 mV
     slow   1.5 GHz, the slowest ring rate of interest (divm clock 0.375 GHz), the same drive
   each with M = 7 (m1 m0 = 11) and M = 4 (00). Each CML divider has its own ideal 100 uA ibias
   from vcc; div carries 10 fF for the detector.
3. The two cml_div2 alone (loaded by cml2cmos) driven with the ring's own swing: the smaller of
   0.19 V a side (the ring's swing at 3.5 GHz at tt) and the swing measured in step 1, high at vcc
   less 45 mV as the ring's:
     swfast at f_test, sw3g5 at 3.5 GHz, swslow at 1.5 GHz
   The second divider's output, and so everything after it, is the same full-swing CML as in the
   chain runs, so these runs check the two dividers only.

Every stage is checked by edge counts over a window after the cml2cmos coupling has settled: for
each interval between two rising edges of a stage's output, the rising edges of its input inside
it must number exactly the stage's ratio (2, 2, 1, M), over at least three output intervals.

Prints:
  fmax_ghz          band 31 at vctrl = vdd, this corner and temperature
  ring_swing_v      the ring's outp swing (max - min) there; ring_high_drop_v: vcc less its high
  ring_div2_ok      1 if the loading cml_div2 divided the real ring by exactly 2 there, else 0
for each rate R in (fast, slow):
  div2a_ok_R, div2b_ok_R, c2c_ok_R   1 if the stage divided exactly in both M runs, else 0
  divm7_ok_R, divm4_ok_R             1 if divm divided by exactly 7 (4), else 0
  duty_pct_R                         cml2cmos output duty (M = 7 run), high time over period
  f_test_ghz_R                       the input rate
for each small-swing run S in (swfast, sw3g5, swslow):
  div2a_ok_S, div2b_ok_S, f_test_ghz_S
  swing_v           the swing a side the small-swing runs drive with (peak to peak)
and div2a_ok, div2b_ok, c2c_ok, divm7_ok, divm4_ok (every run above, ring_div2_ok into div2a_ok),
f_test_ghz (= the fast rate), duty_pct (of fast and slow, the one farthest from 50 %), and at the
fast rate with M = 7:
  div2_power_mw  vcc power of both cml_div2 with their 2 x 100 uA bias
  vdd_power_mw   vdd power of cml2cmos and divm
  chain_power_mw the sum
and vce_max_v, the largest collector-emitter voltage of any npn in the two cml_div2 over all chain
and small-swing runs. A wrong count is a printed 0; a failed simulation, a ring that does not
oscillate or settle, or a missing measure exits non-zero.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C

RATIO = 1.25          # DR-1: the chain is rated to 1.25x the fastest band at vctrl = vdd
F_SLOW = 1.5e9
F_3G5 = 3.5e9         # the rate at which the ring's 0.19 V a side was measured
SWING_RING = 0.19     # the ring's swing a side at 3.5 GHz, tt, band 24, and its high level below vcc
DROP_RING = 0.045     # there (design note "vco_ring: output swing below the interface's 300 mV")
# fmax deck: 1.5 ps steps are 50 a cycle up to 13 GHz; the ring is up to its swing within 1 ns of
# the kick, so 2.5 ns more leaves 15 (6 GHz) to 25 (10 GHz) periods to time.
FMAX_STEP = 1.5e-12
FMAX_SKIP = 1.5e-9
FMAX_TSTOP = 4.0e-9
# small-swing runs: the two cml_div2 alone (what follows them sees the same full-swing CML as in
# the chain runs), loaded by cml2cmos; the CML stages settle within 2 ns, then 6 output intervals.
PAIR_SETTLE = 2e-9
PAIR_PERIODS = 6
SETTLE = 10e-9        # start-up: the chain starts from its symmetric operating point, at the CML mean,
                      # and cml2cmos's coupling (20 kohm x 100 fF, about 2.5 ns) settles in 4 of them
# rshunt: 100 Mohm from every node to ground gives the TSPC dynamic nodes a DC path, without which
# the operating point of the whole chain does not converge (1 Gohm was not always enough); 100 Mohm
# x 5 fF is 0.5 us, under 2 % droop on the longest TSPC hold (8 ns at the slowest clock).
PERIODS = 3           # divided periods in the counting window
STEPS = 50            # time steps per input cycle
MAXSTEP = 10e-12      # and at most 10 ps: the latches regenerate in about 10 ps at any input rate, and
                      # ngspice's step control loses the kit's HBT at 13..20 ps steps (timestep too small)


npn_vce = C.npn_vce



def deck(c, f, m1, m0, name, swing, drop, pair=False):
    """The chain at input rate F with M = 4 + 2 M1 + M0, driven by a sine of SWING peak to peak a
    side whose high level is DROP below vcc. PAIR: the two cml_div2 alone, loaded by cml2cmos."""
    m = 4 + 2 * m1 + m0
    cells = C.cells(["cml_div2", "cml2cmos", "tspc_div23"])
    vces = (npn_vce(cells, "cml_div2", "x1", ["inp", "inn", "ap", "an", "ib1", "vcc", "0"])
            + npn_vce(cells, "cml_div2", "x2", ["ap", "an", "bp", "bn", "ib2", "vcc", "0"]))
    ctl = []
    for k, (n, e) in enumerate(vces):
        ctl += [f"let x_{k} = {e}", f"meas tran vce_{k} max x_{k}"]
    tstop = (PAIR_SETTLE + (PAIR_PERIODS + 1.5) * 4 / f if pair
             else SETTLE + (PERIODS + 1.5) * 4 * m / f)
    t0 = PAIR_SETTLE if pair else SETTLE
    hi = c.vcc - drop
    amp = swing / 2
    mid = hi - amp
    step = min(1 / f / STEPS, MAXSTEP)
    return tstop, len(vces), "\n".join([
        f"* divider chain, {c.tag}, f = {f / 1e9:.4g} GHz, M = {m}, {swing:.3g} V a side",
        c.header_text,
        cells,
        C.levels(["divm"]),
        "Vcc vcc 0 {vcc}",
        "Vdd vdd 0 {vdd}",
        "Ib1 vcc ib1 100u",
        "Ib2 vcc ib2 100u",
        f"Vp inp 0 SIN({mid:.4f} {amp} {f:g} 0 0 0)",
        f"Vn inn 0 SIN({mid:.4f} {amp} {f:g} 0 0 180)",
        f"Vm1 m1 0 {m1 * c.vdd:g}",
        f"Vm0 m0 0 {m0 * c.vdd:g}",
        "X1 inp inn ap an ib1 vcc 0 cml_div2",
        "X2 ap an bp bn ib2 vcc 0 cml_div2",
        "X3 bp bn ck vcc vdd 0 cml2cmos",
        *([] if pair else ["X4 ck m1 m0 div vdd 0 divm", "Cdiv div 0 10f"]),
        ".options method=trap reltol=1e-3 rshunt=1e8",
        f".tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
        ".control",
        "run",
        f"meas tran icc avg i(vcc) from={t0:.4g} to={tstop:.4g}",
        f"meas tran idd avg i(vdd) from={t0:.4g} to={tstop:.4g}",
        *ctl,
        f"wrdata {name}.txt v(inp)-v(inn) v(ap)-v(an) v(bp)-v(bn) v(ck)"
        + ("" if pair else " v(div)"),
        ".endc",
        ".end", ""])


def rises(t, x):
    """Times of the rising zero crossings of x (linear interpolation)."""
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def stage_ok(xr, yr, ratio):
    """Exactly RATIO input rising edges in every interval between output rising edges."""
    if len(yr) < 4:
        return 0
    n = [np.count_nonzero((xr > a) & (xr <= b)) for a, b in zip(yr[:-1], yr[1:])]
    return int(all(k == ratio for k in n))


def duty(t, x):
    """High time over period of x (zero-centred) over whole periods between its rising edges."""
    r = rises(t, x)
    if len(r) < 3:
        return 0.0
    m = (t >= r[0]) & (t <= r[-1])
    tt, hi = t[m], (x[m] > 0).astype(float)
    return 100 * np.trapezoid(hi, tt) / (tt[-1] - tt[0])


def run_case(c, f, m1, m0, tag, swing=0.3, drop=0.02, pair=False):
    m = 4 + 2 * m1 + m0
    name = f"{tag}_div2" if pair else f"{tag}_m{m}"
    d = C.rundir("divider", c, name)
    tstop, nv, text = deck(c, f, m1, m0, name, swing, drop, pair)
    log = C.ngspice(text, d, name)
    icc, idd = C.meas(log, "icc"), C.meas(log, "idd")
    vmax = max(C.meas(log, f"vce_{k}") for k in range(nv))
    p = d / f"{name}.txt"
    if not p.exists():
        raise C.BenchError(f"no waveform file {p}")
    w = C.read_wrdata(p)
    t = w[:, 0]
    if t[-1] < 0.99 * tstop:
        raise C.BenchError(f"{name}: transient stopped at {t[-1]:.3g} s of {tstop:.3g} s")
    keep = t >= (PAIR_SETTLE if pair else SETTLE)
    t = t[keep]
    vin, va, vb = (w[keep, k] for k in (1, 3, 5))
    r_in, r_a, r_b = rises(t, vin), rises(t, va), rises(t, vb)
    if pair:
        return {"div2a": stage_ok(r_in, r_a, 2), "div2b": stage_ok(r_a, r_b, 2), "vce": vmax}
    ck, dv = w[keep, 7], w[keep, 9]
    half = c.vdd / 2
    r_ck, r_div = rises(t, ck - half), rises(t, dv - half)
    return {
        "div2a": stage_ok(r_in, r_a, 2),
        "div2b": stage_ok(r_a, r_b, 2),
        "c2c": stage_ok(r_b, r_ck, 1),
        "divm": stage_ok(r_ck, r_div, m),
        "duty": duty(t, ck - half),
        "pcc_mw": -icc * c.vcc * 1e3,
        "pdd_mw": -idd * c.vdd * 1e3,
        "vce": vmax,
    }


def fmax_deck(c):
    """vco_ctl + vco_ring on band 31 at vctrl = vdd with the ring's real loads (first cml_div2,
    outbuf), kicked into oscillation (as the tuning bench starts it)."""
    return "\n".join([
        f"* divider bench: fmax, band 31 at vctrl = vdd, {c.tag}",
        c.header_text,
        C.cells(["vco_ctl", "vco_ring", "cml_div2", "outbuf", "bias_gen"]),
        "Vcc vcc 0 {vcc}",
        "Vdd vdd 0 {vdd}",
        "Vc vc 0 {vdd}",
        "Xbg vdd 0 0 icp irg ictl idv ibf vpre vdd vcc 0 bias_gen",
        "Xc vc t ictl vdd vcc 0 vco_ctl",
        "Xr t vdd vdd vdd vdd vdd op on ir vcc 0 vco_ring",
        "Ir vcc ir 100u",
        "* the ring's real loads: the first divider and the output buffer, ideal 100 uA biases",
        "Xd op on dp dn id vcc 0 cml_div2",
        "Id vcc id 100u",
        "Xb op on bp bn ib vcc 0 outbuf",
        "Ib vcc ib 100u",
        "* start-up kick into the first stage",
        "Ik xr.p1 0 PULSE(0 300u 0 10p 10p 30p 1)",
        # chgtol below the default, as the tuning bench found for ss_hot at 105 C
        ".options method=trap reltol=1e-3 chgtol=1e-16",
        f".tran {FMAX_STEP:.4g} {FMAX_TSTOP:.4g} 0 {FMAX_STEP:.4g}",
        ".control",
        "run",
        "wrdata fmax.txt v(op)-v(on) v(op) v(dp)-v(dn)",
        ".endc",
        ".end", ""])


def measure_fmax(c):
    """(fmax in Hz, swing a side, high level below vcc, 1 if the loading cml_div2 divided by 2)."""
    d = C.rundir("divider", c, "fmax")
    C.ngspice(fmax_deck(c), d, "fmax")
    p = d / "fmax.txt"
    if not p.exists():
        raise C.BenchError(f"no waveform file {p}")
    w = C.read_wrdata(p)
    t = w[:, 0]
    if t[-1] < 0.99 * FMAX_TSTOP:
        raise C.BenchError(f"fmax: transient stopped at {t[-1]:.3g} s of {FMAX_TSTOP:.3g} s")
    keep = t >= FMAX_SKIP
    t, vd, vp, vdiv = t[keep], w[keep, 1], w[keep, 3], w[keep, 5]
    r = rises(t, vd)
    if len(r) < 8:
        raise C.BenchError(f"fmax: the ring gave {len(r)} rising crossings after "
                           f"{FMAX_SKIP * 1e9:g} ns: not oscillating")
    # settled: the two halves of the window agree within 0.5 %
    h = len(r) // 2
    f1, f2 = h / (r[h] - r[0]), (len(r) - 1 - h) / (r[-1] - r[h])
    if abs(f1 / f2 - 1) > 0.005:
        raise C.BenchError(f"fmax: not settled ({f1 / 1e9:.4g} then {f2 / 1e9:.4g} GHz)")
    f = (len(r) - 1) / (r[-1] - r[0])
    ok = stage_ok(r, rises(t, vdiv), 2)
    return f, vp.max() - vp.min(), c.vcc - vp.max(), ok


def run(c):
    fmax, ring_swing, ring_drop, ring_ok = measure_fmax(c)
    C.figure("fmax_ghz", fmax / 1e9, "{:.4g}")
    C.figure("ring_swing_v", ring_swing, "{:.3f}")
    C.figure("ring_high_drop_v", ring_drop, "{:.3f}")
    C.figure("ring_div2_ok", ring_ok, "{:d}")
    f_fast = RATIO * fmax
    worst = {"div2a": ring_ok}
    duties = {}
    power = None
    vmax = 0.0
    for tag, f in (("fast", f_fast), ("slow", F_SLOW)):
        r7 = run_case(c, f, 1, 1, tag)
        r4 = run_case(c, f, 0, 0, tag)
        ok = {k: r7[k] & r4[k] for k in ("div2a", "div2b", "c2c")}
        ok["divm7"], ok["divm4"] = r7["divm"], r4["divm"]
        for k, v in ok.items():
            C.figure(f"{k}_ok_{tag}", v, "{:d}")
            worst[k] = min(worst.get(k, 1), v)
        duties[tag] = r7["duty"]
        vmax = max(vmax, r7["vce"], r4["vce"])
        C.figure(f"duty_pct_{tag}", r7["duty"], "{:.2f}")
        C.figure(f"f_test_ghz_{tag}", f / 1e9, "{:.4g}")
        if tag == "fast":
            power = (r7["pcc_mw"], r7["pdd_mw"])
    # the ring's own swing (the smaller of its 3.5 GHz figure and what it gave at fmax here)
    swing = min(SWING_RING, ring_swing)
    C.figure("swing_v", swing, "{:.3f}")
    for tag, f in (("swfast", f_fast), ("sw3g5", F_3G5), ("swslow", F_SLOW)):
        r4 = run_case(c, f, 0, 0, tag, swing, DROP_RING, pair=True)
        ok = {"div2a": r4["div2a"], "div2b": r4["div2b"]}
        for k, v in ok.items():
            C.figure(f"{k}_ok_{tag}", v, "{:d}")
            worst[k] = min(worst.get(k, 1), v)
        vmax = max(vmax, r4["vce"])
        C.figure(f"f_test_ghz_{tag}", f / 1e9, "{:.4g}")
    for k in ("div2a", "div2b", "c2c", "divm7", "divm4"):
        C.figure(f"{k}_ok", worst[k], "{:d}")
    C.figure("f_test_ghz", f_fast / 1e9, "{:.4g}")
    dw = max(duties.values(), key=lambda v: abs(v - 50))
    C.figure("duty_pct", dw, "{:.2f}")
    C.figure("div2_power_mw", power[0], "{:.3f}")
    C.figure("vdd_power_mw", power[1], "{:.3f}")
    C.figure("chain_power_mw", power[0] + power[1], "{:.3f}")
    C.figure("vce_max_v", vmax, "{:.3f}")


if __name__ == "__main__":
    C.main("divider", run)
