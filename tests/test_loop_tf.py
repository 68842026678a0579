"""Tests of the loop's transfer function and trim code (model/loop_tf.py) on loops worked by hand,
and of the model bench's own measures on signals with known answers."""
import cmath
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import coedra  # noqa: E402
import loop_tf  # noqa: E402
import model as bench  # noqa: E402

FREF = 125e6

# A type-II loop far below the reference, where the sampled loop meets the continuous one:
# Icp 10 uA, Kv 1 GHz/V, N = 28, Cs = Ch = 2 pF, Cf = 2 pF, Cc = 2 nF, no delay.
#   Req = 1 / (fref Cf) = 4 kohm
#   fz = 1 / (2 pi Req Cc) = 19.89 kHz
#   fp = 1 / (2 pi Req Cser) = 9.967 MHz, Cser = (Cs + Ch) Cc / (Cs + Ch + Cc) = 3.992 pF
#   L(s) = Icp Kv Z(s) / (N s), Z(s) = (1 + s Req Cc) / (s (Cs + Ch + Cc) (1 + s Req Cser))
#   above fz, |L| = Icp Kv Req Cc / (Cs + Ch + Cc) / (N 2 pi f), unity near 226.9 kHz, and
#   227.8 kHz with the zero's term; margin atan(fu / fz) - atan(fu / fp) = 85.01 - 1.31 = 83.7 deg
HAND = dict(icp=10e-6, kv=1e9, n=28, cs=2e-12, ch=2e-12, cf=2e-12, cc=2e-9)
HAND_FU = 227.8e3
HAND_PM = 83.7


def continuous(icp, kv, n, cs, ch, cf, cc):
    """Unity-gain frequency, margin and closed-loop -3 dB bandwidth of the continuous-time loop,
    by bisection on its formulas."""
    req = 1 / (FREF * cf)
    cp = cs + ch
    cser = cp * cc / (cp + cc)

    def loop(f):
        s = 2j * math.pi * f
        return icp * kv * (1 + s * req * cc) / (s * (cp + cc) * (1 + s * req * cser)) / (n * s)

    def bisect(g, lo, hi):
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            if g(mid) > 0:
                lo = mid
            else:
                hi = mid
        return math.sqrt(lo * hi)

    fu = bisect(lambda f: abs(loop(f)) - 1, 1e3, 60e6)
    pm = 180 + math.degrees(cmath.phase(loop(fu)))
    low = abs(loop(1e3) / (1 + loop(1e3)))
    # the -3 dB point above the peaking
    peak = max((abs(loop(f) / (1 + loop(f))), f) for f in (fu * 10 ** (k / 200) for k in range(-200, 200)))[1]
    bw = bisect(lambda f: abs(loop(f) / (1 + loop(f))) - low / math.sqrt(2), peak, 60e6)
    return fu, pm, bw


def hand_plan(**changes):
    h = dict(HAND, **changes)
    return loop_tf.plan(icp=h["icp"], kv=h["kv"], f0=h["n"] * FREF, cs=h["cs"], ch=h["ch"],
                        cf=h["cf"], cc=h["cc"], delay=0.0)


def hand_params(**changes):
    """A parameter set of the model whose trimmed loop at N = 28, band 20, code 22 is HAND's
    (Icp 10 uA from icp0 and the bits of 22, a band rising 1 GHz/V through 3.5 GHz at 0.6 V)."""
    p = {"icp0": 2e-6, "icp_w0": 5e-6, "icp_w1": 1e-6, "icp_w2": 3e-6, "icp_w3": 2e-6,
         "icp_w4": 4e-6, "cs": 2e-12, "ch": 2e-12, "cf": 2e-12, "cc": 2e-9, "ron": 1e-3,
         "pfd_tck": 1e-12, "pfd_trst": 0.0, "ph_tff": 1e-12, "ph_ts": -1e-12 - 2 * loop_tf.GATE,
         "ph_tpt": 1e-12, "ph_tgap1": 1e-12, "ph_tp1": 1e-12, "ph_tp2": 1e-12,
         "curves": {"20": [[v, 3.5e9 + 1e9 * (v - 0.6)] for v in (0.24, 0.4, 0.6, 0.8, 0.96)]}}
    p.update(changes)
    return p


def check_raises(record, name, call, error=ValueError):
    try:
        call()
        record(name, False, "no error")
    except error:
        record(name, True)


def test_hand_loop(record):
    fu, pm, bw = continuous(**HAND)
    record("tf: the hand figures are the formulas'",
           abs(fu / HAND_FU - 1) < 0.002 and abs(pm - HAND_PM) < 0.05, f"{fu:.0f} Hz, {pm:.2f} deg")
    m = loop_tf.margins(hand_plan())
    record("tf: sampled unity gain meets the continuous loop's within 1 %",
           abs(m["fu_mhz"] * 1e6 / fu - 1) < 0.01, f"{m['fu_mhz'] * 1e3:.1f} kHz, {fu / 1e3:.1f} kHz")
    record("tf: sampled margin meets the continuous loop's within 1 deg",
           abs(m["pm_deg"] - pm) < 1.0, f"{m['pm_deg']:.2f} deg, {pm:.2f} deg")
    record("tf: sampled -3 dB bandwidth meets the continuous loop's within 2 %",
           abs(m["bw_mhz"] * 1e6 / bw - 1) < 0.02, f"{m['bw_mhz'] * 1e3:.1f} kHz, {bw / 1e3:.1f} kHz")
    # the slips the test must catch
    for name, change in (("Kv doubled", dict(kv=2e9)),
                         ("Kv in rad/s per volt", dict(kv=2 * math.pi * 1e9)),
                         ("Icp halved", dict(icp=5e-6))):
        w = loop_tf.margins(hand_plan(**change))
        record(f"tf: {name} moves unity gain out of the 1 % band",
               abs(w["fu_mhz"] * 1e6 / fu - 1) > 0.3, f"{w['fu_mhz'] * 1e3:.1f} kHz")
    try:
        w = loop_tf.margins(hand_plan(icp=-10e-6))
        record("tf: the pump's sign swapped leaves no positive margin", w["pm_deg"] < 0,
               f"{w['pm_deg']:.1f} deg")
    except ValueError:
        record("tf: the pump's sign swapped leaves no positive margin", True)


def test_trimmed(record):
    p = loop_tf.trimmed(hand_params(), 28, 20, 22)
    record("trimmed: Icp from icp0 and the bits of code 22", abs(p["icp"] - 10e-6) < 1e-15,
           f"{p['icp'] * 1e6:.4f} uA")
    record("trimmed: Kv in Hz/V at the lock point", abs(p["kv"] / 1e9 - 1) < 1e-9, f"{p['kv']:.6g}")
    record("trimmed: f0 is N fref", p["f0"] == 28 * FREF)
    # pt's middle 2 tck + trst + tff + ts + 2 gates + tpt / 2 = 2.5 ps, p1's 2 ps later
    record("trimmed: the phases' delays", abs(p["delay"] - 2.5e-12 / loop_tf.TREF) < 1e-12
           and abs(p["delay_p1"] - 4.5e-12 / loop_tf.TREF) < 1e-12, f"{p['delay']}, {p['delay_p1']}")
    m = loop_tf.margins(p)
    fu, pm, _ = continuous(**HAND)
    record("trimmed: the hand loop from the model's parameters",
           abs(m["fu_mhz"] * 1e6 / fu - 1) < 0.01 and abs(m["pm_deg"] - pm) < 1.0,
           f"{m['fu_mhz'] * 1e3:.1f} kHz, {m['pm_deg']:.2f} deg")
    # bank law and relative curve, no measured curve: 1/f = a + b x + c x^2 at vmid
    law = hand_params(vdd=1.2, vmid=0.6, bank_a=1 / 4e9, bank_b=1e-12, bank_c=0.0, kr1=0.25,
                      kr2=0.0)
    del law["curves"]
    _, kv, _ = loop_tf.lock_point(loop_tf.band_curve(law, 31 - 10), 28 * FREF)
    f_mid = 1 / (1 / 4e9 + 10e-12)
    record("band curve: Kv from the bank law and kr1", abs(kv / (0.25 * f_mid) - 1) < 1e-6,
           f"{kv:.6g}")


def test_shared(record):
    # 1 pF each through 1 kohm for 0.5 ns: Cser 0.5 pF, the difference falls to exp(-1)
    m = loop_tf.shared(3, 0, 2, 1e-12, 1e-12, 1e3, 0.5e-9)
    v = m @ np.array([1.0, 7.0, 0.0])
    left = math.exp(-1)
    record("switch: an incomplete share of two equal capacitors",
           abs(v[0] - (1 + left) / 2) < 1e-12 and abs(v[2] - (1 - left) / 2) < 1e-12 and v[1] == 7.0,
           str(v))
    m = loop_tf.shared(2, 0, 1, 1e-12, 3e-12, 0.0, 1e-9)
    v = m @ np.array([1.0, 0.0])
    record("switch: a whole share with no resistance, charge kept",
           abs(v[0] - 0.25) < 1e-12 and abs(v[1] - 0.25) < 1e-12, str(v))


def test_lock_point(record):
    curve = [(v, 3e9 + 0.9e9 * (v - 0.6) - 0.2e9 * (v - 0.6) ** 2) for v in (0.24, 0.4, 0.6, 0.8, 0.96)]
    for f in (2.85e9, 3.12e9):
        v, kv, c2 = loop_tf.lock_point(curve, f)
        x = v - 0.6
        record(f"lock point: exact on a parabola at {f / 1e9:g} GHz",
               abs(3e9 + 0.9e9 * x - 0.2e9 * x * x - f) < 1 and abs(kv - (0.9e9 - 0.4e9 * x)) < 1
               and abs(c2 + 0.2e9) < 1, f"{v:.5f} V, {kv:.6g} Hz/V")
    check_raises(record, "lock point: a rate outside the curve raises",
                 lambda: loop_tf.lock_point(curve, 3.5e9))
    check_raises(record, "lock point: a falling curve raises",
                 lambda: loop_tf.lock_point([(v, -f) for v, f in curve], -3e9))


def test_trim_rule(record):
    record("kv count: edges at vhi less those at vlo, each floored",
           loop_tf.kv_count(3.4e9, 3.8e9, 28) == 138 - 124, str(loop_tf.kv_count(3.4e9, 3.8e9, 28)))
    # 128 x 3.43 / 3.5 = 125.44 and 128 x 3.79 / 3.5 = 138.61: floors give 13, rounding 14
    record("kv count: floored, not rounded", loop_tf.kv_count(3.43e9, 3.79e9, 28) == 13)
    record("trim: floor(317 / 14) - 2 = 20", loop_tf.trim_code(14) == 20)
    record("trim: floor(317 / 13) - 2 = 22", loop_tf.trim_code(13) == 22)
    record("trim: clamped at 31 and at 0", loop_tf.trim_code(1) == 31 and loop_tf.trim_code(200) == 0)
    for name, bad in (("zero", 0), ("a fraction", 14.0), ("negative", -3)):
        check_raises(record, f"trim: a Kv count {name} raises", lambda b=bad: loop_tf.trim_code(b))
    check_raises(record, "kv count: no such divide ratio raises",
                 lambda: loop_tf.kv_count(3.4e9, 3.8e9, 27))
    p = hand_params()
    record("pump: code 22's bits (a reversed order gives code 13's)",
           abs(loop_tf.pump_current(p, 22) - 10e-6) < 1e-15
           and abs(loop_tf.pump_current(p, 13) - 12e-6) < 1e-15)
    check_raises(record, "pump: code 32 raises", lambda: loop_tf.pump_current(p, 32))


def test_worst(record):
    record("worst: the largest, first of two", loop_tf.worst({4: 9.2, 7: 3.1}) == (4, 9.2))
    record("worst: the largest, second of two", loop_tf.worst({4: 3.1, 7: 9.2}) == (7, 9.2))
    record("worst: the least, first of two", loop_tf.worst({16: 44.0, 28: 61.0}, lower=True) == (16, 44.0))
    record("worst: the least, second of two", loop_tf.worst({16: 61.0, 28: 44.0}, lower=True) == (28, 44.0))
    check_raises(record, "worst: no values raise", lambda: loop_tf.worst({}))
    check_raises(record, "worst: a NaN raises", lambda: loop_tf.worst({4: 3.0, 7: float("nan")}))


def test_bad_inputs(record):
    cases = [("a missing capacitor", lambda p: p.pop("cc")),
             ("a NaN capacitor", lambda p: p.update(cc=float("nan"))),
             ("a negative capacitor", lambda p: p.update(cs=-2e-12)),
             ("a pump weight as text", lambda p: p.update(icp_w3="0.5e-6")),
             ("a missing pump weight", lambda p: p.pop("icp_w4")),
             ("a missing switch resistance", lambda p: p.pop("ron")),
             ("an infinite delay", lambda p: p.update(ph_tp1=float("inf"))),
             ("no curve and no bank law", lambda p: p.pop("curves")),
             ("a curve of two points", lambda p: p.update(curves={"20": [[0.4, 3.3e9], [0.8, 3.7e9]]}))]
    for name, spoil in cases:
        p = hand_params()
        spoil(p)
        check_raises(record, f"trimmed: {name} raises", lambda q=p: loop_tf.trimmed(q, 28, 20, 22))
    check_raises(record, "trimmed: no such divide ratio raises",
                 lambda: loop_tf.trimmed(hand_params(), 30, 20, 22))


# ---------------------------------------------------------------- the model bench's measures
def test_settle_tau(record):
    t = np.linspace(0, 1e-6, 20001)
    for name, v0, v1 in (("falling", 0.6, 0.4), ("rising", 0.4, 0.8)):
        v = np.where(t < 0.2e-6, v0, v1 + (v0 - v1) * np.exp(-(t - 0.2e-6) / 60e-9))
        tau = bench.settle_tau(t, v, 0.2e-6, 1e-6, v0, v1)
        record(f"vpre: a {name} step's time constant", abs(tau / 60e-9 - 1) < 0.005,
               f"{tau * 1e9:.2f} ns")
    v = np.where(t < 0.2e-6, 0.6, 0.4 + 0.2 * np.exp(-(t - 0.2e-6) / 600e-9))
    check_raises(record, "vpre: a step not settled by the data's end raises",
                 lambda: bench.settle_tau(t, v, 0.2e-6, 1e-6, 0.6, 0.4), coedra.BenchError)
    check_raises(record, "vpre: no step raises",
                 lambda: bench.settle_tau(t, np.full_like(t, 0.6), 0.2e-6, 1e-6, 0.6, 0.6005),
                 coedra.BenchError)


def test_start_fit(record):
    t = np.linspace(bench.T_EN, bench.T_LO, 5001)
    for d0, tau in ((2e-3, 1.5e-6), (-1e-3, 0.4e-6)):
        rel = -d0 * np.exp(-(t - bench.T_EN) / tau)
        fd0, ftau, rms = bench.start_fit(t, rel, bench.T_EN + 1e-6)
        record(f"start: d0 {d0:g} and tau {tau * 1e6:g} us recovered",
               abs(fd0 / d0 - 1) < 0.01 and abs(ftau / tau - 1) < 0.01 and rms < 1e-6,
               f"{fd0:.4g}, {ftau * 1e6:.4g} us")
    check_raises(record, "start: a window of no points raises",
                 lambda: bench.start_fit(t, 0 * t, bench.T_LO), coedra.BenchError)


def test_pfd_fit(record):
    tck, trst = bench.pfd_fit(200e-12, 350e-12)
    record("detector: a slow reset kept as measured", abs(tck - 200e-12) < 1e-18
           and abs(trst - 150e-12) < 1e-18, f"{tck * 1e12:.1f}, {trst * 1e12:.1f} ps")
    tck, trst = bench.pfd_fit(250e-12, 209e-12)
    record("detector: a fast reset ends its pulses where the cell's do",
           abs(trst - loop_tf.GATE - 1e-12) < 1e-18 and abs(2 * tck + trst - 459e-12) < 1e-18,
           f"{tck * 1e12:.1f}, {trst * 1e12:.1f} ps")
    check_raises(record, "detector: a negative width raises",
                 lambda: bench.pfd_fit(250e-12, -1e-12), coedra.BenchError)


def test_search_choice(record):
    rate = 3.5e9
    record("search: the upper band when nearer",
           bench.search_choice({10: 3.45e9, 11: 3.52e9}, 10, 11, rate) == 11)
    record("search: the lower band when nearer",
           bench.search_choice({10: 3.48e9, 11: 3.55e9}, 10, 11, rate) == 10)
    # counts 62 and 66 exactly
    record("search: a tie to the lower band",
           bench.search_choice({10: 3.1e9, 11: 3.3e9}, 10, 11, 3.2e9) == 10)
    record("search: the fastest band alone below the rate",
           bench.search_choice({31: 3.45e9}, 31, None, rate) == 31)
    check_raises(record, "search: no band within 6 counts raises",
                 lambda: bench.search_choice({0: 3.9e9}, None, 0, rate), coedra.BenchError)


def test_fits(record):
    a, b, c = 150e-12, 18e-12, 50e-15
    mid = {k: 1 / (a + b * (31 - k) + c * (31 - k) ** 2) for k in (0, 31, 12, 13, 23, 24)}
    fa, fb, fc, err = bench.bank_law(mid)
    record("bank law: a, b and c recovered", abs(fa / a - 1) < 1e-6 and abs(fb / b - 1) < 1e-6
           and abs(fc / c - 1) < 1e-4 and err < 1e-9, f"{fa:.4g} {fb:.4g} {fc:.4g}")
    check_raises(record, "bank law: three bands raise",
                 lambda: bench.bank_law({0: 1e9, 31: 6e9, 12: 2e9}), coedra.BenchError)
    vdd, kr1, kr2 = 1.2, 0.27, -0.07
    vs = (0.24, 0.4, 0.6, 0.8, 0.96)
    curves = {k: [(v, fm * (1 + kr1 * (v - 0.6) + kr2 * (v - 0.6) ** 2)) for v in vs]
              for k, fm in ((13, 2.0e9), (24, 3.6e9))}
    f1, f2, err = bench.relative_curve(curves, 0.6, vdd)
    record("relative curve: kr1 and kr2 recovered", abs(f1 - kr1) < 1e-9 and abs(f2 - kr2) < 1e-9
           and err < 1e-12, f"{f1:.6f} {f2:.6f}")


def test_logic_delays(record):
    """Trapezoids with 20 ps edges at known times; the delays are exact."""
    vdd, tref = 1.2, loop_tf.TREF
    t = np.arange(0, 7 * tref, 1e-12)

    def wave(edges):
        v = np.zeros_like(t)
        for r, f in edges:
            v += np.clip((t - r) / 20e-12 + 0.5, 0, 1) - np.clip((t - f) / 20e-12 + 0.5, 0, 1)
        return vdd * v

    ref = [(2e-9 + k * tref, 2e-9 + k * tref + tref / 2) for k in range(6)]
    div = [(r + 3e-12, r + 3 * tref / 7) for r, _ in ref]
    up = [(r + 266e-12, r + 470e-12) for r, _ in ref]          # tck 250 ps, 204 ps wide
    dn = [(r + 269e-12, r + 480e-12) for r, _ in ref]          # ends last: the reset's end
    pt = [(r + 800e-12, r + 1900e-12) for r, _ in ref]
    p1 = [(r + 2200e-12, r + 3600e-12) for r, _ in ref]
    p2 = [(r + 3900e-12, r + 5300e-12) for r, _ in ref]
    pd = [(r + 100e-12, r + 2300e-12) for r, _ in div]
    data = np.column_stack([t] + [wave(e) for e in (ref, div, up, dn, pt, p1, p2, pd)])
    got = bench.logic_delays(data, vdd, 2e-9 + 2 * tref - 1e-9)
    want = {"pfd_cell_tck": 250e-12, "pfd_cell_width": 207.5e-12,
            "ph_ts": 320e-12 - bench.PH_TFF - 2 * loop_tf.GATE, "ph_tpt": 1100e-12,
            "ph_tgap1": 300e-12, "ph_tp1": 1400e-12, "ph_tgap2": 300e-12, "ph_tp2": 1400e-12,
            "tpi": 2200e-12, "align": 3e-12, "pt_mid": 1350e-12}
    bad = {k: (got[k], v) for k, v in want.items() if abs(got[k] - v) > 0.5e-12}
    record("phases: the delays of known edges", not bad, str(bad))
    late = data.copy()
    late[:, 2] = np.interp(t - 150e-12, t, data[:, 2])
    check_raises(record, "phases: divided edges 150 ps off the reference's raise",
                 lambda: bench.logic_delays(late, vdd, 2e-9 + 2 * tref - 1e-9), coedra.BenchError)


def test_lock_time_missing(record):
    if (ROOT / "benches" / "lib" / "modelloop.py").exists():
        record("lock time: modelloop present, its own bench runs it", True)
        return
    check_raises(record, "lock time: no behavioural loop with the logic raises",
                 lambda: bench.lock_times({}, Path("/nonexistent")), bench.ModelLoopMissing)


def run_all(record):
    for test in (test_hand_loop, test_trimmed, test_shared, test_lock_point, test_trim_rule, test_worst,
                 test_bad_inputs, test_settle_tau, test_start_fit, test_pfd_fit, test_search_choice,
                 test_fits, test_logic_delays, test_lock_time_missing):
        try:
            test(record)
        except Exception as e:  # a crash is a failed case, not a stop
            record(f"{test.__name__}: runs", False, f"{type(e).__name__}: {e}")


if __name__ == "__main__":
    results = []

    def record(name, ok, detail=""):
        results.append(ok)
        print(f"{'PASS' if ok else 'FAIL'}  {name}  {detail}")
    run_all(record)
    print(f"{sum(results)} passed, {len(results) - sum(results)} failed")
    sys.exit(0 if all(results) else 1)
