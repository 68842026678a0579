#!/usr/bin/env python3
"""Coedra bench logic (rows logic_bench, logic_cases): the logic in the behavioural loop.

The SystemVerilog logic and a self-checking host run by Verilator inside ngspice through d_cosim,
closing the loop around the model (benches/logic_loop.sp, one case a run, the cases and the
nominal model in tests/cases/logic_cases.toml). The host checks the logic's registers and pins;
this script checks the analog side of each case. No corner: the logic is judged once, at the
nominal model.
"""
import concurrent.futures as cf
import math
import multiprocessing
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
import modelloop  # noqa: E402

CASE_FILE = coedra.ROOT / "tests" / "cases" / "logic_cases.toml"
JOBS = min(4, int(os.environ.get("LOGIC_JOBS", "4")))
TARGET = 317            # the loop-gain target's reset value
PRESET_WAIT = 128       # reset value, ref cycles
OFFSET_MAX_PS = 100.0   # final divided edge offset of the nominal model
SWEEP_PS = 130.0        # the leakage sweep's offset reached each way
STEP_PS = 200.0
SERVO_WAIT = 64         # cycles of preset after the trim, for the FVC servo


def load_cases(path=CASE_FILE):
    """(nominal model, {case name: spec}) from the case file; every case must be one the host
    knows and every model key one the model loop knows."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    nominal = data.get("model")
    cases = data.get("case")
    if not nominal or not cases:
        raise coedra.BenchError(f"{path}: no [model] or no [case.*]")
    for name, spec in cases.items():
        if name not in modelloop.CASES:
            raise coedra.BenchError(f"{path}: case {name} has no host program")
        extra = set(spec) - {"t_stop", "bank_scale", "model", "target"}
        if extra or "t_stop" not in spec:
            raise coedra.BenchError(f"{path}: case {name}: keys {sorted(extra)}, t_stop required")
    return nominal, cases


def params_of(nominal, spec):
    p = dict(nominal)
    p.update(spec.get("model", {}))
    s = spec.get("bank_scale", 1.0)
    for k in ("bank_a", "bank_b", "bank_c"):
        p[k] *= s
    return p


def trim_rule(target, kv):
    """icp_trim's code: clamp(floor(target / Kv) - 2, 0, 31)."""
    return min(31, max(0, target // kv - 2))


def allowed_bands(params, m, scale=1.0):
    """Bands whose count at vmid is within one edge of the best (the count is an integer)."""
    d = np.abs(modelloop.band_counts(params, m) * scale - 64)
    return [b for b in range(32) if d[b] <= d.min() + 1]


class Checks:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.ok = True
        self.figures = {}

    def check(self, ok, what):
        self.lines.append(f"{'ok  ' if ok else 'FAIL'} case {self.name}: {what}")
        self.ok = self.ok and bool(ok)

    def figure(self, key, value):
        self.figures[f"case_{self.name}_{key}"] = value


def after(times, t0):
    return np.asarray(times)[np.asarray(times) > t0]


def check_lock(c, res, params, m, target=TARGET, lock_limit=None):
    """A lock from enable: lock time, final offset, and the band, Kv count and trim in use at
    the host's lock (the pins; the Kv count where the host read it)."""
    if res["lock_us"] is None:
        c.check(False, f"no lock after enable ({res['lock_note']})")
        return
    c.figure("lock_us", res["lock_us"])
    c.check(res["lock_us"] <= lock_limit, f"lock {res['lock_us']:.2f} us <= {lock_limit:g} us")
    c.check(abs(res["offset_ps"]) <= OFFSET_MAX_PS,
            f"final offset {res['offset_ps']:.1f} ps within +/-{OFFSET_MAX_PS:g} ps")
    t_lock = res["marks"][0] + res["host_lock_us"] * 1e-6
    band = modelloop.level_at(*res["band_pins"], t_lock)
    trim = modelloop.level_at(*res["trim_pins"], t_lock)
    bands = allowed_bands(params, m)
    c.check(band in bands, f"band {band} in {bands} (counts nearest 64 at M = {m})")
    if res["band"] is not None:
        c.check(res["band"] == band, f"BAND read {res['band']}, pins {band}")
    if res["kv"] is not None:
        want = modelloop.kv_count(params, band, m)
        c.check(abs(res["kv"] - want) <= 2, f"Kv count {res['kv']} within 2 of the model's {want:.1f}")
        c.check(trim == trim_rule(target, res["kv"]),
                f"trim {trim} = clamp(floor({target}/{res['kv']}) - 2)")
    # trim and preset level in place, preset held at least 64 reference cycles for the FVC
    # servo, then run rises as preset falls
    run_up = modelloop.rises(*res["pins"]["run"])
    if run_up.size == 0:
        c.check(False, "run never rose")
        return
    t_run = run_up[0]
    moves = np.concatenate([modelloop.changes(*res["trim_pins"]),
                            modelloop.changes(*res["vsel_pins"])])
    moves = moves[moves < t_run]
    if moves.size:
        held = (t_run - moves.max()) * params.get("fref", 125e6)
        c.check(held >= SERVO_WAIT - 0.5, f"trim and vsel held {held:.1f} ref cycles before run "
                f"rose (at least {SERVO_WAIT})")
    else:
        c.check(False, "no trim or vsel change before run rose")
    pre_t, pre_v = res["pins"]["preset"]
    pre_falls = modelloop.rises(pre_t, 1 - np.asarray(pre_v))
    c.check(bool(np.any(np.abs(pre_falls - t_run) < 1e-9)), "preset fell with run's rise")


def window_lock(res, t0, t1):
    """(lock time from t0 in us, final offset ps) of a lock between t0 and t1, or None."""
    locks = [x for x in modelloop.rises(*res["lock_history"]) if t0 < x <= t1]
    if not locks:
        return None
    t_div, offs = modelloop.offsets(res["ref"], res["div"])
    final, t_settle = modelloop.settle(t_div, offs, t0, t1)
    return (max(locks[0], t_settle) - t0) * 1e6, final * 1e12


def analog_checks(name, spec, params, res, lock_limit):
    """The case's analog-level checks on a run's result."""
    c = Checks(name)
    marks = res["marks"]
    run_t, run_v = res["pins"]["run"]
    en_t, en_v = res["pins"]["en"]
    pre_t, pre_v = res["pins"]["preset"]
    target = spec.get("target", TARGET)
    tref = 1 / params.get("fref", 125e6)

    if name in ("m4", "m5", "m6", "m7"):
        tv, vv = res["vctrl"]
        v0 = float(np.interp(marks[0], tv, vv)) if len(marks) else math.nan
        c.check(abs(v0) <= 0.01, f"vctrl {v0 * 1e3:.1f} mV at enable (discharged)")
        check_lock(c, res, params, int(name[1]), lock_limit=lock_limit)
    elif name in ("band_bottom", "band_top", "kv_low", "kv_high"):
        check_lock(c, res, params, 7, target, lock_limit)
    elif name in ("below_band0", "above_band31"):
        c.check(not np.any(run_v == 1), "run never high")
        c.check(res["lock_us"] is None, "no lock")
        c.check(res["count"] is not None and abs(res["count"] - 64) > 6,
                f"chosen count {res['count']} off 64 by more than 6")
        end = 0 if name == "below_band0" else 31
        c.check(res["band"] == end, f"band {res['band']} at the end of the bank ({end})")
    elif name == "kv_fail":
        c.check(not np.any(run_v == 1), "run never high")
        c.check(res["lock_us"] is None, "no lock")
        band = res["band_pins"][1][-1]
        want = modelloop.kv_count(params, band, 7)
        c.check(res["kv"] is not None and res["kv"] < 4 and abs(res["kv"] - want) <= 2,
                f"Kv count {res['kv']} under 4, within 2 of the model's {want:.1f}")
    elif name == "enable_noref":
        c.check(len(res["ref"]) == 0, f"{len(res['ref'])} reference edges")
        c.check(not np.any(en_v == 1), "en never high")
        t_flag = [t for t, s in zip(*res["status_history"]) if s & 4]
        dt = (t_flag[0] - marks[0]) / modelloop.HCLK_PERIOD if t_flag and len(marks) else math.inf
        c.check(dt <= 300, f"no reference {dt:.0f} hclk cycles after the enable")
    else:
        # cases that first lock from enable at M = 7, then act
        check_lock(c, res, params, 7, lock_limit=lock_limit)
        if len(marks) < 2:
            c.check(False, f"{len(marks)} marks, the host's second missing")
            return c
        t_act = marks[1]
        if name == "offset_sweep":
            t_div, offs = modelloop.offsets(res["ref"], res["div"])
            sel = t_div > t_act
            o = np.convolve(offs[sel], np.ones(8) / 8, mode="valid") * 1e12
            if len(o) < 100:
                c.check(False, f"{len(o)} divided edges in the sweep")
            else:
                c.figure("sweep_max_ps", float(o.max()))
                c.figure("sweep_min_ps", float(o.min()))
                c.check(o.max() >= SWEEP_PS and o.min() <= -SWEEP_PS,
                        f"offset swept {o.min():.0f} .. {o.max():.0f} ps, past +/-{SWEEP_PS:g} ps")
        elif name == "ref_step":
            t_div, offs = modelloop.offsets(res["ref"], res["div"])
            before, _ = modelloop.settle(t_div, offs, marks[0], t_act)
            first = offs[t_div > t_act + 20e-9][0]
            jump = (first - before) * 1e12
            c.check(abs(jump + STEP_PS) <= 30, f"offset stepped {jump:.0f} ps (reference {STEP_PS:g} ps later)")
            final, t_settle = modelloop.settle(t_div, offs, t_act, res["t_end"])
            c.figure("settle_us", (t_settle - t_act) * 1e6)
            c.check(abs(final - before) * 1e12 <= 20,
                    f"offset back to {final * 1e12:.1f} ps from {before * 1e12:.1f} ps")
        elif name == "relock":
            w = window_lock(res, t_act, res["t_end"])
            scale = 1 + modelloop.CASE_STIMULUS["relock"]["fjump"]
            bands = allowed_bands(params, 7, scale)
            band_after = res["band_pins"][1][-1]
            c.check(w is not None, "lock again after the jump")
            if w:
                c.figure("relock_us", w[0])
                c.check(w[0] <= lock_limit, f"lock again {w[0]:.2f} us after the jump")
            c.check(band_after in bands and band_after != res["reads"].get("band before"),
                    f"band {res['reads'].get('band before')} then {band_after}, in {bands}")
        elif name in ("ref_loss", "disable_noref"):
            late = after(res["ref"], t_act + 40e-9)
            c.check(len(late) == 0, f"{len(late)} reference edges after the stop")
            if name == "disable_noref":
                if len(marks) < 3:
                    c.check(False, "no disable mark")
                else:
                    t_off = marks[2]
                    en_fall = [t for t, v in zip(en_t, en_v) if t > t_off and v == 0]
                    run_fall = [t for t, v in zip(run_t, run_v) if t > t_off and v == 0]
                    pre_rise = [t for t, v in zip(pre_t, pre_v) if t > t_off and v == 1]
                    for what, ts in (("en low", en_fall), ("run low", run_fall),
                                     ("preset high", pre_rise)):
                        dt = (ts[0] - t_off) * 1e9 if ts else math.inf
                        c.check(dt <= 100, f"{what} {dt:.0f} ns after the disable (ref stopped)")
        elif name == "ref_return":
            gap = modelloop.CASE_STIMULUS["ref_return"]["ref_gap"]
            ref = np.asarray(res["ref"])
            late = ref[ref > t_act]
            steps = np.diff(late)
            if not len(steps) or steps.max() < gap / 2:
                c.check(False, "no stop of the reference after the stimulus")
            else:
                k = int(np.argmax(steps))
                c.check(abs(steps[k] - gap - tref) <= tref / 2,
                        f"reference away {steps[k] * 1e6:.3f} us (gap {gap * 1e6:g} us and a period)")
                t_back = late[k + 1]
                try:
                    w = window_lock(res, t_back, res["t_end"])
                except modelloop.ModelLoopError as e:
                    w, why = None, f" ({e})"
                else:
                    why = ""
                c.check(w is not None, f"lock again after the reference's return{why}")
                if w:
                    c.figure("relock_us", w[0])
                    c.check(w[0] <= lock_limit, f"lock again {w[0]:.2f} us after the return")
        elif name == "m_refused":
            rises = [t for t, v in zip(pre_t, pre_v) if t > t_act and v == 1]
            c.check(not rises, "preset not raised by the refused write")
            bt, bv = res["band_pins"]
            c.check(not np.any(bt > t_act), "band kept after the refused write")
        elif name == "restart":
            rises = [t for t, v in zip(pre_t, pre_v) if t > t_act and v == 1]
            if not rises:
                c.check(False, "no preset after the restart")
            else:
                t_pre = rises[0]
                moves = after(modelloop.changes(*res["band_pins"]), t_pre)
                if not len(moves):
                    c.check(False, "no search after the restart")
                else:
                    wait = (moves[0] - t_pre) / tref
                    c.figure("preset_cycles", wait)
                    c.check(wait >= 0.95 * PRESET_WAIT,
                            f"first trial band {wait:.0f} ref cycles after preset (wait {PRESET_WAIT})")
                    tv, vv = res["vctrl"]
                    v = float(np.interp(moves[0], tv, vv))
                    c.check(abs(v - params["vmid"]) <= 0.01,
                            f"vctrl {v:.4f} V at the first trial band (vmid {params['vmid']} V)")
            w = window_lock(res, t_act, res["t_end"])
            c.check(w is not None, "lock again after the restart")
            if w:
                c.figure("relock_us", w[0])
                c.check(w[0] <= lock_limit, f"lock again {w[0]:.2f} us after the restart")
        elif name == "lock_poll":
            w = window_lock(res, t_act, res["t_end"])
            bands = allowed_bands(params, 6)
            band_after = res["band_pins"][1][-1]
            c.check(w is not None, "lock at M = 6")
            if w:
                c.figure("relock_us", w[0])
                c.check(w[0] <= lock_limit, f"lock at M = 6 {w[0]:.2f} us after the write")
            c.check(band_after in bands, f"band {band_after} at M = 6 in {bands}")
    return c


def run_case(name, spec, nominal, logic_so, folder, lock_limit):
    """One case in its own process: (name, passed, lines, figures, cpu_s), or the error."""
    params = params_of(nominal, spec)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        res = modelloop.run(params, name, folder / name, spec["t_stop"], logic_so=logic_so)
        error = None
    except coedra.BenchError as e:
        res, error = None, str(e)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime
    if error:
        return name, False, [f"FAIL case {name}: {error}"], {}, cpu, error
    c = analog_checks(name, spec, params, res, lock_limit)
    lines = list(res["fails"]) + c.lines
    ok = res["passed"] and c.ok
    return name, ok, lines, c.figures, cpu, None


def run(corner):
    nominal, cases = load_cases()
    lock_limit = coedra.limit("lock_time", "max")
    folder = coedra.rundir("logic", corner)
    modelloop.build_osdi()
    logic_so = modelloop.build_logic(folder / "logic")
    results = {}
    ctx = multiprocessing.get_context("fork")
    with cf.ProcessPoolExecutor(max_workers=JOBS, mp_context=ctx) as pool:
        futures = [pool.submit(run_case, n, s, nominal, logic_so, folder, lock_limit)
                   for n, s in cases.items()]
        for f in cf.as_completed(futures):
            name, ok, lines, figs, cpu, error = f.result()
            results[name] = (ok, lines, figs, cpu, error)
    errors = []
    for name in cases:
        ok, lines, figs, cpu, error = results[name]
        for line in lines:
            print(line, flush=True)
        coedra.figure(f"case_{name}_pass", int(ok), "{:d}")
        for k, v in figs.items():
            coedra.figure(k, v, "{:.4g}")
        coedra.figure(f"case_{name}_cpu_s", cpu, "{:.1f}")
        if error:
            errors.append(f"{name}: {error.splitlines()[0]}")
    coedra.figure("failures", sum(1 for r in results.values() if not r[0]), "{:d}")
    coedra.figure("cases", len(results), "{:d}")
    if errors:
        raise coedra.BenchError("simulation failed in " + "; ".join(errors))


if __name__ == "__main__":
    coedra.main("logic", run)
