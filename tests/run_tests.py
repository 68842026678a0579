#!/usr/bin/env python3
"""The project's own tests (the README's test command runs them before `signoff run`).

1. Measurement code on known signals: the bench library's log parser (tests/cases/) and the
   lock measures (edges, offsets, mean and drift, cycle counts); the datasheet and plot
   generators (tests/test_tools.py).
   The loop's transfer function and the model bench's measures on known answers
   (tests/test_loop_tf.py).
2. The committed netlists equal those that `make` writes now from the schematics.
3. The block benches of the design-review findings, each at the three corners, judged by the
   project's own limits in tests/cases/block_checks.toml.
4. The logic: Verilator's lint and Yosys's synthesis to the kit's cells (make lint, make synth),
   its module testbenches in Icarus and its deliberate band-search fault (tests/test_rtl.py).

A case that fails and is listed in signoff/pending (key "own/BENCH.FIGURE@CORNER", or
"own/BENCH.runs@CORNER" for a bench that stops) is printed as a listed miss and does not fail the
run; any other failure, and any bench that cannot run and is not listed, fails it.
Benches run in parallel, one run folder and one ngspice thread each. Prints each bench's time and
ends with the line 'N passed, N failed'.
"""
import concurrent.futures as cf
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import coedra  # noqa: E402
import lockmeas  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
import test_loop_tf  # noqa: E402
import test_rtl  # noqa: E402

results = []   # (name, ok, detail)


def record(name, ok, detail=""):
    results.append((name, bool(ok), detail))
    print(f"{'PASS' if ok else 'FAIL'}  {name}  {detail}", flush=True)


def record_raises(name, call, error):
    """Record NAME as passed when CALL raises ERROR, failed when it returns."""
    try:
        call()
        record(name, False, "no error")
    except error:
        record(name, True)


# ---------------------------------------------------------------- 1. measurement code
def test_meas_parser():
    log = (ROOT / "tests" / "cases" / "ngspice_meas.log").read_text()
    record("meas: parses a value", abs(coedra.meas(log, "tpd") - 1.234e-10) < 1e-16)
    for missing in ("absent", "failed_one"):
        try:
            coedra.meas(log, missing)
            record(f"meas: {missing} raises", False, "no error")
        except coedra.BenchError:
            record(f"meas: {missing} raises", True)


def test_log_scan():
    """ngspice's error lines in either case, a clean log, and data short of the stop time."""
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 4.46e-07",
                 "doanalyses: tran:  timestep too small; time = 4.46e-07",
                 "Error: measure  eb  when(WHEN) : out of interval",
                 "ERROR: no such vector v(div)",
                 "tran simulation interrupted"):
        record(f"log scan: flags {line[:32]!r}", bool(coedra._LOG_ERROR.search(line)))
    clean = "Note: Starting dynamic gmin stepping\nTotal analysis time (seconds) = 1.2"
    record("log scan: passes a clean log",
           not any(coedra._LOG_ERROR.search(l) for l in clean.splitlines()))
    t = np.linspace(0.0, 99e-9, 100)
    try:
        coedra.reached(t, 100e-9, "short run")
        record("reached: data 1 ns short raise", False, "no error")
    except coedra.BenchError:
        record("reached: data 1 ns short raise", True)
    try:
        coedra.reached(t, 99e-9, "whole run")
        record("reached: data to the stop pass", True)
    except coedra.BenchError as err:
        record("reached: data to the stop pass", False, str(err))


def test_start_nodeset():
    """coedra.start_nodeset: the node table of a log's initial transient solution."""
    log = ("Initial Transient Solution\n--------------------------\n\n"
           "Node                                   Voltage\n----                                   -------\n"
           "vdd                                        1.2\nxbias.g1                               1.23317\n"
           "vdd#branch                        -0.00112336\n\n\nNo. of Data Rows : 1881\n")
    s = coedra.start_nodeset(log)
    record("start: node table to nodesets, branch currents left out",
           s == ".nodeset v(vdd)=1.2\n.nodeset v(xbias.g1)=1.23317", repr(s))
    for name, bad in (("no table", "No. of Data Rows : 1\n"),
                      ("an unparsed line", log.replace("xbias.g1    ", "xbias.g1 = "))):
        record_raises(f"start: {name} raises", lambda: coedra.start_nodeset(bad), coedra.BenchError)


def test_fallbacks():
    """A timestep stop runs the fallback decks in turn; any other error, or the last stop, raises."""
    calls = []

    def fake(text, workdir, name, timeout_s, extra_osdi):
        calls.append((text, name))
        if text in failing:
            raise coedra.BenchError(failing[text])
        return f"log of {text}"

    stop = "ngspice reported errors on x.sp:\ndoAnalyses: TRAN:  Timestep too small; time = 3.6e-08"
    saved, coedra._ngspice = coedra._ngspice, fake
    try:
        failing = {"trap": stop, "finer": stop}
        log = coedra.ngspice("trap", "unused", "d", fallbacks=("finer", "gear"))
        record("fallbacks: a stop runs each fallback until one passes",
               log == "log of gear" and calls == [("trap", "d"), ("finer", "d_fallback1"),
                                                 ("gear", "d_fallback2")], str(calls))
        for name, fails, decks in (("another error is not retried", {"trap": "error on line 3"}, ("gear",)),
                                   ("the last stop raises", {"trap": stop, "gear": stop}, ("gear",)),
                                   ("no fallback raises", {"trap": stop}, ())):
            failing, calls[:] = fails, []
            try:
                coedra.ngspice("trap", "unused", "d", fallbacks=decks)
                record(f"fallbacks: {name}", False, "no error")
            except coedra.BenchError:
                record(f"fallbacks: {name}", len(calls) == (2 if name == "the last stop raises" else 1),
                       str(calls))
    finally:
        coedra._ngspice = saved


def square(t, period, delay, vdd=1.2):
    """0/vdd square wave with linear 50 ps edges, rising at DELAY + k PERIOD."""
    ph = ((t - delay) / period) % 1.0
    tr = 50e-12 / period
    v = np.clip(ph / tr, 0, 1) - np.clip((ph - 0.5) / tr, 0, 1)
    v[t < delay] = 0.0
    return vdd * v


def test_lock_measures():
    t = np.arange(0, 1e-6, 2e-12)
    ref = square(t, lockmeas.TREF, 1e-9)
    e = lockmeas.rising_edges(t, ref, 0.6)
    record("edges: rising edges at 1 ns + k Tref, mid-edge",
           len(e) == 125 and np.allclose(e - (1e-9 + 25e-12 + np.arange(125) * lockmeas.TREF), 0, atol=0.5e-12))
    record("edges: falling edges not counted", not np.any(np.isclose(e % lockmeas.TREF, 1e-9 + 4.025e-9, atol=1e-11)))
    for bad in ((t, ref[:-1]), (t[::-1], ref)):
        try:
            lockmeas.rising_edges(*bad, 0.6)
            record("edges: garbled input fails", False, "no error")
        except lockmeas.MeasureError:
            record("edges: garbled input fails", True)

    # divided edges drifting linearly: offset 40 ps + 0.1 ps/ns, so over the last 200 ns of a
    # 1 us run the mean is 40 + 0.1*900 = 130 ps and the drift (half against half) 10 ps
    ref_e = 1e-9 + np.arange(125) * lockmeas.TREF
    div_e = ref_e + 40e-12 + 0.1e-12 * (ref_e / 1e-9)
    fig = lockmeas.lock_figures(ref_e, div_e, 1.001e-6)
    record("lock: mean offset of a ramp", abs(fig["lock_offset_ps"] - 130.0) < 0.6, f"{fig['lock_offset_ps']:.2f} ps")
    record("lock: drift of a ramp, with its sign", abs(fig["drift_ps"] - 10.0) < 0.2, f"{fig['drift_ps']:.3f} ps")
    fig_lead = lockmeas.lock_figures(ref_e, ref_e - 75e-12, 1.001e-6)
    record("lock: a lead reads negative", abs(fig_lead["lock_offset_ps"] + 75) < 1e-6 and abs(fig_lead["drift_ps"]) < 1e-6)
    record("lock: divided frequency", abs(fig_lead["fdiv_mhz"] - 125.0) < 1e-6, f"{fig_lead['fdiv_mhz']:.6f}")
    try:
        lockmeas.lock_figures(ref_e, div_e[:3], 1.001e-6)
        record("lock: too few edges fail", False, "no error")
    except lockmeas.MeasureError:
        record("lock: too few edges fail", True)

    base = {"lock_offset_ps": 20.0, "drift_ps": 2.0, "fdiv_mhz": 125.0}
    record("locked: inside every limit", lockmeas.locked(base))
    for key, val in (("lock_offset_ps", 101.0), ("lock_offset_ps", -101.0), ("drift_ps", 10.5),
                     ("drift_ps", -10.5), ("fdiv_mhz", 125.2)):
        record(f"locked: {key} = {val} is not locked", not lockmeas.locked({**base, key: val}))

    fast = np.arange(0, 400) * (lockmeas.TREF / 28) + 0.3e-9
    divs = ref_e[:11] + 0.31e-9
    n = lockmeas.cycles_between(divs, fast)
    record("cycles: 28 fast edges a divided cycle", len(n) == 10 and np.all(n == 28), str(n.tolist()))
    n = lockmeas.cycles_between(divs, np.delete(fast, 100))
    record("cycles: one missing edge counts 27 once", sorted(n.tolist()) == [27] + [28] * 9, str(n.tolist()))


def test_pair_offsets():
    ref = np.arange(10) * 8e-9
    div = ref + 30e-12
    record("pairs: constant lag", np.allclose(lockmeas.pair_offsets(ref, div), 30e-12))
    record("pairs: lead is negative", np.allclose(lockmeas.pair_offsets(ref, ref - 50e-12)[1:], -50e-12))


def eprint_text(names, rows):
    """An ngspice eprint listing of digital NAMES from (time, [0/1 ...]) rows."""
    head = "\n**** Results Data ****\n\nTime or Step\n" + "\n".join(names) + "\n\n\n"
    body = "\n".join(f"{t:.12e} " + " ".join(f"{v}s" for v in vals) for t, vals in rows)
    return head + body + "\n\n\n\n**** Messages ****\n"


def synthetic_loop(folder, t_lock, pass_line="PASS case 4"):
    """Files of a logic-bench run: enable mark at 0.1 us, divided edges 400 ps late from 1 us,
    the lag decaying with 1 us (within 50 ps after 1 + ln 8 us), host lock at T_LOCK, host done
    at 8 us, band 23 and trim 20 on the pins."""
    import modelloop
    folder.mkdir(parents=True, exist_ok=True)
    tref, end = 8e-9, 8.5e-6
    refs = 10e-9 + np.arange(int((end - 20e-9) / tref)) * tref
    divs = refs + np.where(refs < 1e-6, 2e-9, 400e-12 * np.exp(-(refs - 1e-6) / 1e-6))

    def wave(edges):
        pts = []
        for e in edges:
            pts += [(e - 25e-12, 0.0), (e + 25e-12, 1.2), (e + 4e-9 - 25e-12, 1.2), (e + 4e-9 + 25e-12, 0.0)]
        return np.array(pts)

    wr, wd = wave(refs), wave(divs)
    t = np.unique(np.concatenate([[0.0, end], wr[:, 0], wd[:, 0]]))
    cols = [t, np.interp(t, *wr.T), np.interp(t, *wd.T), np.full_like(t, 0.6)]
    np.savetxt(folder / "analog.txt", np.array(cols).T, header="time v(ref) v(div) v(vctrl)",
               comments="")
    base = {n: 0 for n in modelloop.PINS}
    base.update(en=1, b4=1, b2=1, b1=1, b0=1, t4=1, t2=1)
    steps = [(0.0, {}), (0.1e-6, {"mark": 1}), (t_lock, {"mark": 1, "s0": 1}),
             (8e-6, {"mark": 1, "s0": 1, "done": 1})]
    rows = []
    for tt, ch in steps:
        v = dict(base, **ch)
        rows.append((tt, [v[n] for n in modelloop.PINS]))
    (folder / "events.txt").write_text(eprint_text([f"d_{n}" for n in modelloop.PINS], rows))
    log = "INFO case 4 step 7 (band): reg 0x9 = 0x0017\nINFO case 4 step 10 (kv): reg 0xc = 0x000e\n" + pass_line + "\n"
    return log


def test_model_loop_measures():
    """The logic bench's measures on synthetic runs: offsets, settling, the lock time as the
    later of host lock and settling (in both orders), the host's lines and garbled files."""
    import tempfile
    import modelloop
    sys.path.insert(0, str(ROOT / "benches"))
    import logic
    ref = 10e-9 + np.arange(20) * 8e-9
    t, o = modelloop.offsets(ref, ref + 30e-12)
    record("model loop: a lag reads positive", np.allclose(o, 30e-12))
    t, o = modelloop.offsets(ref, ref[3:] - 3.9e-9)
    record("model loop: a lead pairs with the nearer edge", np.allclose(o, -3.9e-9), f"{o[:2]}")
    with tempfile.TemporaryDirectory() as tmp:
        for t_lock, want in ((5e-6, 4.9), (2e-6, 1.0 + math.log(8) - 0.1)):
            log = synthetic_loop(Path(tmp) / "a", t_lock)
            r = modelloop.measure(Path(tmp) / "a", log, "m7", 4, 9e-6)
            ok = r["lock_us"] is not None and abs(r["lock_us"] - want) < 0.01
            record(f"model loop: lock time with host lock at {t_lock * 1e6:g} us is {want:.3f} us",
                   ok, f"{r['lock_us']}")
        record("model loop: final offset of a decaying lag",
               r["offset_ps"] is not None and 0 < r["offset_ps"] < 3, f"{r['offset_ps']}")
        record("model loop: registers and pins read",
               r["band"] == 23 and r["kv"] == 14 and r["band_pins"][1][-1] == 23
               and r["trim_pins"][1][-1] == 20 and r["passed"], f"{r['band']} {r['kv']}")
        log = synthetic_loop(Path(tmp) / "b", 5e-6, "FAIL case 4 step 3 (x): timed out\nFAIL case 4: 1 checks failed")
        r = modelloop.measure(Path(tmp) / "b", log, "m7", 4, 9e-6)
        record("model loop: a host FAIL line fails the case", not r["passed"] and len(r["fails"]) == 2)
        for name, text in (("no verdict", "INFO case 4 step 7 (band): reg 0x9 = 0x0017\n"),
                           ("two verdicts", "PASS case 4\nPASS case 4\n"),
                           ("another case's line", "PASS case 4\nFAIL case 5: 1 checks failed\n"),
                           ("a garbled INFO line", "INFO case 4 step x\nPASS case 4\n")):
            record_raises(f"model loop: {name} fails", lambda text=text: modelloop.host_lines(text, 4),
                          modelloop.ModelLoopError)
        ev = (Path(tmp) / "a" / "events.txt").read_text()
        (Path(tmp) / "a" / "events.txt").write_text(ev.replace("d_s0\n", ""))
        record_raises("model loop: events with a node missing fail",
                      lambda: modelloop.read_events(Path(tmp) / "a" / "events.txt", modelloop.PINS),
                      modelloop.ModelLoopError)
        (Path(tmp) / "b" / "analog.txt").unlink()
        record_raises("model loop: a missing analog file fails",
                      lambda: modelloop.measure(Path(tmp) / "b", log, "m7", 4, 9e-6), coedra.BenchError)
    noisy = ref + np.where(np.arange(20) % 2, 80e-12, -80e-12)
    record_raises("model loop: offsets spread 160 ps are not settled",
                  lambda: modelloop.settle(*modelloop.offsets(ref, noisy), 0, 1e-6, window=150e-9),
                  modelloop.ModelLoopError)
    nominal, cases = logic.load_cases()
    record_raises("model loop: a missing model key fails",
                  lambda: modelloop.case_params({k: v for k, v in nominal.items() if k != "kr1"},
                                                4, {}, 1e-6, 1e-10), modelloop.ModelLoopError)
    record_raises("model loop: an unknown model key fails",
                  lambda: modelloop.case_params({**nominal, "kv1": 1.0}, 4, {}, 1e-6, 1e-10),
                  modelloop.ModelLoopError)
    record("logic: nominal band 23 at M = 7, 10 at M = 4",
           logic.allowed_bands(nominal, 7) == [23] and 10 in logic.allowed_bands(nominal, 4),
           f"{logic.allowed_bands(nominal, 7)} {logic.allowed_bands(nominal, 4)}")
    record("logic: Kv count 13.8 at the nominal band", abs(modelloop.kv_count(nominal, 23, 7) - 13.82) < 0.05,
           f"{modelloop.kv_count(nominal, 23, 7):.3f}")
    record("logic: trim rule at 14, 56 (target 140) and 6",
           (logic.trim_rule(317, 14), logic.trim_rule(140, 56), logic.trim_rule(317, 6)) == (20, 0, 31))


def test_clock_edges():
    """outbuf.edges on a 3.5 GHz trapezoid of known swing and unequal 20-80 % edges."""
    sys.path.insert(0, str(ROOT / "benches"))
    import outbuf
    per, rise, fall = 1 / 3.5e9, 30e-12, 45e-12          # 10-90 % ramps are 0.6 of these / 0.6
    t = np.arange(0, 10e-9, 0.5e-12)
    ph = (t % per)
    tr, tf = rise / 0.6, fall / 0.6                       # full ramp times
    v = np.where(ph < tr, ph / tr, np.where(ph < per / 2, 1.0,
                 np.where(ph < per / 2 + tf, 1 - (ph - per / 2) / tf, 0.0)))
    v = 1.9 + 0.4 * v
    sw, r, f = outbuf.edges(t, v)
    record("edges: swing of a 0.4 V clock", abs(sw - 0.4) < 1e-6, f"{sw:.4f}")
    record("edges: 20-80 rise 30 ps and fall 45 ps, not swapped",
           abs(r - rise) < 0.5e-12 and abs(f - fall) < 0.5e-12, f"{r * 1e12:.2f} {f * 1e12:.2f}")
    try:
        outbuf.edges(t[:400], v[:400])
        record("edges: too few edges fail", False, "no error")
    except coedra.BenchError:
        record("edges: too few edges fail", True)


def test_bias_slope():
    """vco_noise.bias_slope: the ring's df/dv from a pair of runs, in either order."""
    sys.path.insert(0, str(ROOT / "benches"))
    import vco_noise
    # 11 MHz slower with the base line 5 mV higher: -2.2 Hz/nV
    s = vco_noise.bias_slope(3500.0e6, 3489.0e6, 0.9600, 0.9650)
    record("bias slope: -11 MHz over +5 mV is -2.2 Hz/nV", abs(s * 1e-9 + 2.2) < 1e-9, f"{s * 1e-9:.4f}")
    s2 = vco_noise.bias_slope(3489.0e6, 3500.0e6, 0.9650, 0.9600)
    record("bias slope: the pair in the other order", abs(s2 - s) < 1e-6, f"{s2 * 1e-9:.4f}")
    for name, args in (("a missing frequency", (float("nan"), 3489.0e6, 0.96, 0.965)),
                       ("a base line that did not move", (3500.0e6, 3489.0e6, 0.96, 0.96))):
        try:
            vco_noise.bias_slope(*args)
            record(f"bias slope: {name} fails", False, "no error")
        except coedra.BenchError:
            record(f"bias slope: {name} fails", True)


def test_cycle_charges():
    """cp.cycle_charges on pulses of known charge, growing then shrinking, and on bad input."""
    sys.path.insert(0, str(ROOT / "benches"))
    import cp
    per, w = 8e-9, 0.3e-9
    t = np.arange(0, 10 * per, 1e-12)
    amp = np.array([20e-6, 40e-6, 60e-6, 40e-6, 20e-6, -20e-6, 20e-6, 20e-6, 20e-6, 20e-6])
    k = np.minimum((t // per).astype(int), 9)
    i = np.where((t % per > 3e-9) & (t % per < 3e-9 + w), amp[k], 0.0)
    q = cp.cycle_charges(t, i, 0.0, per, 9)
    record("charges: each cycle's charge, in order", np.allclose(q, amp[:9] * w, rtol=0.01, atol=0),
           " ".join(f"{x * 1e15:.2f}" for x in q))
    record("charges: swing of the charges, its sign kept apart", abs(np.ptp(q) / (80e-6 * w) - 1) < 0.01
           and q[5] < 0 < q[2])
    q2 = cp.cycle_charges(t, i, 0.5 * per, per, 3)
    record("charges: windows from mid-cycle", np.allclose(q2, amp[1:4] * w, rtol=0.01, atol=0))
    for name, args in (("too many cycles", (t, i, 0.0, per, 11)),
                       ("time running back", (t[::-1], i, 0.0, per, 3)),
                       ("a NaN in the current", (t, np.where(t > 5e-9, np.nan, i), 0.0, per, 3)),
                       ("lengths unequal", (t, i[:-5], 0.0, per, 3))):
        try:
            cp.cycle_charges(*args)
            record(f"charges: {name} fails", False, "no error")
        except coedra.BenchError:
            record(f"charges: {name} fails", True)


def test_loop_margin():
    """cp.margin on loop gains of known margin, written as the decks write them."""
    sys.path.insert(0, str(ROOT / "benches"))
    import tempfile
    import cp
    f = np.logspace(3, 10, 281)
    jf = 1j * f
    cases = {"two poles": 1e3 / ((1 + jf / 1e3) * (1 + jf / 1e7)),
             "three poles": 1e4 / (1 + jf / 1e3) ** 3}
    exact = {"two poles": 90 - np.degrees(np.arctan(1e6 / 1e7)),
             "three poles": 180 - 3 * np.degrees(np.arctan(np.sqrt(1e4 ** (2 / 3) - 1)))}
    with tempfile.TemporaryDirectory() as d:
        def write(name, t, fmax=None):
            path = Path(d) / f"{name.replace(' ', '_')}.dat"
            m = f <= (fmax or f[-1])
            rows = np.column_stack([f[m], t.real[m], t.imag[m]])
            path.write_text("frequency tr ti\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows))
            return path
        for name, t in cases.items():
            pm, fu = cp.margin(write(name, t))
            record(f"margin: {name}", abs(pm - exact[name]) < 0.5, f"{pm:.2f} against {exact[name]:.2f}")
        pm, _ = cp.margin(write("two poles last", cases["two poles"]), last=True)
        record("margin: highest crossing of a two-pole loop", abs(pm - exact["two poles"]) < 0.5, f"{pm:.2f}")
        # a positive path that falls as 1/f beside the loop: the crossing near 1 MHz keeps its margin
        pm, fu = cp.margin(write("with positive path", cases["two poles"] - 5e4 / jf), last=True)
        record("margin: highest crossing beside a positive low-frequency path",
               abs(pm - exact["two poles"]) < 3 and 0.5e6 < fu < 2e6, f"{pm:.2f} at {fu / 1e6:.2f} MHz")
        for name, path in (("gain below one", write("low", 0.5 / (1 + jf / 1e3))),
                           ("short sweep", write("short", cases["two poles"], 1e9))):
            try:
                cp.margin(path)
                record(f"margin: {name} fails", False, "no error")
            except coedra.BenchError:
                record(f"margin: {name} fails", True)


def test_trim_rule():
    """The pump code from Kv: the plan's nominal loop gives its own Icp, a gain twice as high half
    of it, the ends clamp, and a garbled Kv or N fails."""
    import trim
    kv28 = 0.33 * 3.5e9
    record("trim: the plan's Kv at N = 28 gives 75 uA, code 16", trim.code(kv28, 28) == 16,
           str(trim.code(kv28, 28)))
    record("trim: twice the Kv gives half the current, code 7", trim.code(2 * kv28, 28) == 7,
           str(trim.code(2 * kv28, 28)))
    record("trim: N = 16 at its own 0.33 fvco a volt gives code 16",
           trim.code(0.33 * 2.0e9, 16) == 16, str(trim.code(0.33 * 2.0e9, 16)))
    record("trim: the ends clamp to 0 and 31",
           trim.code(1e12, 28) == 0 and trim.code(1e6, 28) == 31,
           f"{trim.code(1e12, 28)} {trim.code(1e6, 28)}")
    record("trim: Kv from vlo and vhi counts, 0.4 V apart",
           abs(trim.kv_counted(3.3e9, 3.7e9) - 1e9) < 1, str(trim.kv_counted(3.3e9, 3.7e9)))
    for name, call in (("a negative Kv", lambda: trim.code(-1e9, 28)),
                       ("a NaN Kv", lambda: trim.code(float("nan"), 28)),
                       ("N = 12", lambda: trim.code(1e9, 12)),
                       ("a falling curve", lambda: trim.kv_counted(3.7e9, 3.3e9))):
        record_raises(f"trim: {name} fails", call, ValueError)


def test_loop_model():
    """model/loop_tf.py: the type-II asymptote, the plan's own margins, and the power bench's rule."""
    sys.path.insert(0, str(ROOT / "model"))
    import loop_tf
    p = loop_tf.plan()
    f = 10e3
    gain = loop_tf.open_loop(p, [f])[0]
    ctot = p["cs"] + p["ch"] + p["cf"] + p["cc"]
    expect = p["icp"] * p["kv"] / p["f0"] * loop_tf.FREF / (ctot * (2 * np.pi * f) ** 2)
    record("loop model: |L| at 10 kHz on the type-II asymptote", abs(abs(gain) / expect - 1) < 0.01,
           f"{abs(gain):.4g} against {expect:.4g}")
    record("loop model: phase near -180 deg at 10 kHz", abs(abs(np.degrees(np.angle(gain))) - 180) < 2,
           f"{np.degrees(np.angle(gain)):.1f}")
    m = loop_tf.margins(p)
    record("loop model: the plan's unity gain 1.7 MHz and margin 55 to 58 deg",
           1.6 < m["fu_mhz"] < 1.8 and 54 < m["pm_deg"] < 58, f"{m['fu_mhz']:.2f} MHz {m['pm_deg']:.1f} deg")
    double = loop_tf.margins(loop_tf.plan(icp=2 * p["icp"]))
    record("loop model: twice the pump current raises the bandwidth", double["bw_mhz"] > 1.3 * m["bw_mhz"],
           f"{double['bw_mhz']:.2f} against {m['bw_mhz']:.2f} MHz")

    # the bench's rule: a constant offset stops at the second check, a ramp of 0.1 ps a ns drifts
    # by +10 ps at every check and never stops, a falling one by -10 ps
    n = 200
    checks, stop = loop_tf.settle(np.full(n, 30e-12))
    record("settle: constant offset stops at 275 ns", stop is not None and abs(stop - 275e-9) < 1e-12
           and abs(checks[-1][1] - 30) < 1e-9 and abs(checks[-1][2]) < 1e-9, str(stop))
    t = np.arange(n) * loop_tf.TREF
    for sign in (1, -1):
        checks, stop = loop_tf.settle(sign * 0.1e-12 * t / 1e-9, last=1000e-9)
        record(f"settle: ramp of {sign * 0.1:+.1f} ps a ns drifts {sign * 10:+d} ps, unsettled",
               stop is None and all(abs(d - sign * 10) < 1e-6 for _, _, d in checks), f"{checks[0][2]:.3f}")
    for bad in (np.zeros(20),):
        try:
            loop_tf.settle(bad)
            record("settle: offsets ending before a check fail", False, "no error")
        except ValueError:
            record("settle: offsets ending before a check fail", True)
    try:
        loop_tf.plan(cint=1e-12)
        record("loop model: an unknown figure fails", False, "no error")
    except KeyError:
        record("loop model: an unknown figure fails", True)


def pulse_train(t, pairs, vdd=1.2, edge=10e-12):
    """0/vdd signal high between each (rise, fall), rising and falling at mid-edge."""
    v = np.zeros_like(t)
    for r, f in pairs:
        v = np.maximum(v, np.clip((t - r) / edge + 0.5, 0, 1) * np.clip((f - t) / edge + 0.5, 0, 1))
    return vdd * v


def test_offset_terms():
    """The step bench's split of the lock offset on a locked run of known terms: div 30 ps
    after ref; up from ref + 270 ps to ref + 600 ps, dn from div + 280 ps to ref + 605 ps
    (w_up - w_dn 35 ps, so the detector's term is -5 ps); Icp 80 uA; the pump's charge a cycle
    2.4 fC (its own -0.4 fC at equal widths: +5 ps), the FVC's -1.6 fC (+20 ps), so the rest
    is +10 ps; each term with its sign, and too few cycles fail."""
    sys.path.insert(0, str(ROOT / "benches"))
    import step
    T = lockmeas.TREF
    t = np.arange(0, 40 * T, 1e-12)
    k = np.arange(40)
    ref = 1e-9 + k * T
    run = {"t": t, "ref": pulse_train(t, [(r, r + T / 2) for r in ref]),
           "div": pulse_train(t, [(r + 30e-12, r + 30e-12 + 0.43 * T) for r in ref]),
           "up": pulse_train(t, [(r + 270e-12, r + 600e-12) for r in ref]),
           "dn": pulse_train(t, [(r + 310e-12, r + 605e-12) for r in ref]),
           "pd": pulse_train(t, [(r + 0.4e-9, r + 2.6e-9) for r in ref]),
           "pr": pulse_train(t, [(r + 0.3e-9, r + 2.51e-9) for r in ref]),
           "q_cp": np.full_like(t, 2.4e-15 / T), "q_fvc": np.full_like(t, -1.6e-15 / T),
           "vo": np.full_like(t, 0.5)}
    blocks = {"icp": 80e-6}
    got = step.offset_terms(run, 1.2, 5 * T, 35 * T, blocks)
    want = {"offset": 30, "detector": -5, "pump": 5, "fvc": 20, "rest": 10}
    err = {k: got[k] * 1e12 - v for k, v in want.items()}
    record("offset terms: offset, detector, pump, FVC and rest of a known run",
           all(abs(e) < 0.2 for e in err.values()),
           " ".join(f"{k} {got[k] * 1e12:.2f}" for k in want))
    record("offset terms: one-shots 2200 and 2210 ps",
           abs(got["tpi_main"] - 2.2e-9) < 0.2e-12 and abs(got["tpi_replica"] - 2.21e-9) < 0.2e-12)
    try:
        step.offset_terms(run, 1.2, 30 * T, 35 * T, blocks)
        record("offset terms: too few cycles fail", False, "no error")
    except coedra.BenchError:
        record("offset terms: too few cycles fail", True)


def test_stage_count():
    """divider.stage_ok: edge counts between output edges, with the stage's delay near a period."""
    sys.path.insert(0, str(ROOT / "benches"))
    import divider
    x = np.arange(100) * 1.0
    record("stage count: a divide by 2", divider.stage_ok(x, x[::2] + 0.3, 2) == 1)
    record("stage count: output edges 1 ms after input edges", divider.stage_ok(x, x + 1e-3, 1) == 1)
    record("stage count: a missed output edge fails", divider.stage_ok(x, np.delete(x[::2], 10) + 0.3, 2) == 0)
    record("stage count: an extra output edge fails",
           divider.stage_ok(x, np.sort(np.append(x[::2], 41.3)) + 0.3, 2) == 0)
    # each window after a write: the cycle in progress (old or new bits, at most 4 + 2 m1 + m0
    # clk periods) ending as late as possible, then COUNT of the new M, all inside the window
    f = 7.8e9
    clk = 4 / f
    segs = divider.schedule(f)
    ok = [m for m, _, _, _ in segs] == divider.MS and segs[0][2] == divider.SETTLE
    for (m0, _, _, _), (m, w, a, b) in zip(segs, segs[1:]):
        bits = (m0 - 4) | (m - 4)
        worst = a + (4 + 2 * (bits >> 1) + (bits & 1)) * clk + divider.COUNT * m * clk
        ok = ok and w + divider.WRITE + clk <= a and worst < b
    ok = ok and all(s[3] <= n[1] for s, n in zip(segs, segs[1:]))
    record("divider windows: the worst mixed cycle and COUNT of each M fit", ok, str(segs))


def test_tools():
    r = subprocess.run([sys.executable, "tests/test_tools.py"], cwd=ROOT, capture_output=True, text=True)
    last = (r.stdout.strip().splitlines() or ["no output"])[-1]
    record("tools: datasheet and plot generators (tests/test_tools.py)", r.returncode == 0, last)


# ---------------------------------------------------------------- 2. netlists current
def test_netlists():
    r = subprocess.run(["make", "-s", "check-netlist"], cwd=ROOT, capture_output=True, text=True)
    record("netlists: committed equal rebuilt", r.returncode == 0, (r.stdout + r.stderr).strip()[-300:])


# ---------------------------------------------------------------- 3. block benches
def test_logic_build():
    for target, mark in (("lint", "lint: clean"), ("synth", "synth: ")):
        try:
            out = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True,
                                 timeout=600)
            text = out.stdout + out.stderr
            line = next((x for x in text.splitlines() if x.startswith(mark)), "")
            record(f"logic: make {target}", out.returncode == 0 and line, line or text[-300:])
        except (OSError, subprocess.TimeoutExpired) as e:
            record(f"logic: make {target}", False, str(e))


def pending_keys():
    p = ROOT / "signoff" / "pending"
    keys = set()
    if p.exists():
        for line in p.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def run_bench(bench, corner):
    t0 = time.time()
    r = subprocess.run([sys.executable, f"benches/{bench}.py", "--corner", corner], cwd=ROOT,
                       capture_output=True, text=True, timeout=3 * 3600)
    figs = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if m:
            figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return bench, corner, r.returncode, figs, time.time() - t0, r.stderr[-1500:]


# start order, longest bench first (times on a clean clone), so that no worker idles at the end
LONGEST_FIRST = ["fvc", "divider", "cp", "preset", "pfd", "fvc_mismatch", "dlf_phase", "vco_noise",
                 "outbuf", "bias", "dr9_phases", "model_loop"]


def test_blocks(jobs):
    spec = tomllib.loads((ROOT / "tests" / "cases" / "block_checks.toml").read_text())
    pend = pending_keys()
    todo = [(b, c) for b in spec["bench"] for c in spec["bench"][b]["corners"]]
    todo.sort(key=lambda bc: LONGEST_FIRST.index(bc[0]) if bc[0] in LONGEST_FIRST else len(LONGEST_FIRST))
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        outs = list(ex.map(lambda bc: run_bench(*bc), todo))
    # every figure printed, for tools/datasheet.py: bench -> corner -> name -> [values]
    saved = {}
    for bench, corner, rc, figs, secs, err in outs:
        saved.setdefault(bench, {})[corner] = figs
    (ROOT / "build" / "tests").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "tests" / "figures.json").write_text(json.dumps(saved, indent=1))
    times = {f"{bench}@{corner}": {"wall_s": round(secs, 1), "cpu_s": figs.get("cpu_s", [None])[-1]}
             for bench, corner, rc, figs, secs, err in outs}
    (ROOT / "build" / "tests" / "times.json").write_text(json.dumps(times, indent=1))
    for bench, corner, rc, figs, secs, err in outs:
        cpu = figs.get("cpu_s")
        print(f"time  {bench}@{corner}  {secs:.0f} s wall, "
              + (f"{cpu[-1]:.0f} s CPU" if cpu else "no CPU time (the bench did not end)"), flush=True)
        if rc != 0:
            why = err.strip().splitlines()[-1] if err.strip() else f"exit {rc}"
            key = f"own/{bench}.runs@{corner}"
            if key in pend:
                print(f"MISS  {key}  {why} (listed in signoff/pending)", flush=True)
                results.append((key, True, "listed miss"))
            else:
                record(f"{bench}@{corner}: runs", False, why)
            continue
        for chk in spec["bench"][bench]["check"]:
            if "corners" in chk and corner not in chk["corners"]:
                continue
            name = chk["figure"]
            key = f"own/{bench}.{name}@{corner}"
            vals = figs.get(name)
            if not vals:
                if key in pend:
                    print(f"MISS  {key}  not printed (listed in signoff/pending)", flush=True)
                    results.append((key, True, "listed miss"))
                else:
                    record(key, False, "figure not printed")
                continue
            ok = all(("min" not in chk or v >= chk["min"]) and ("max" not in chk or v <= chk["max"])
                     for v in vals)
            shown = ", ".join(f"{v:.4g}" for v in vals)
            bound = f"[{chk.get('min', '-inf')}, {chk.get('max', 'inf')}]"
            if not ok and key in pend:
                print(f"MISS  {key}  {shown} not in {bound} (listed in signoff/pending)", flush=True)
                results.append((key, True, "listed miss"))
            else:
                record(key, ok, f"{shown} in {bound}" if ok else f"{shown} not in {bound}")


def main():
    jobs = int(os.environ.get("COEDRA_JOBS", "8"))
    test_meas_parser()
    test_log_scan()
    test_start_nodeset()
    test_fallbacks()
    test_pair_offsets()
    test_model_loop_measures()
    test_lock_measures()
    test_clock_edges()
    test_bias_slope()
    test_cycle_charges()
    test_loop_margin()
    test_loop_model()
    test_trim_rule()
    test_offset_terms()
    test_stage_count()
    test_tools()
    test_netlists()
    test_loop_tf.run_all(record)
    test_logic_build()
    test_rtl.run_all(record)
    if "--quick" not in sys.argv:
        test_blocks(jobs)
    n_fail = sum(1 for _, ok, _ in results if not ok)
    print(f"{len(results) - n_fail} passed, {n_fail} failed")
    sys.exit(1 if n_fail else 0)


if __name__ == "__main__":
    main()
