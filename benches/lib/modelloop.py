"""The behavioural loop with the logic in it (benches/logic_loop.sp): one case a run.

The logic (rtl/, module coedra_logic) and the host of tb/cosim_top.sv run by Verilator inside
ngspice through d_cosim; the case's number picks the host's program, the case's stimulus the
reference's step or stop, a jump of the oscillator or a leakage sweep. run() returns the
host's verdict, the logic's pins and polled status over time, the register values the host
read, the edges and the lock time.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import coedra

ROOT = coedra.ROOT
OSDI_DIR = ROOT / "build" / "osdi"
VA = ["divosc_bank", "cp_trim", "fvc_trim", "dlf", "vpre_sel"]
DECK = ROOT / "benches" / "logic_loop.sp"
WRAPPER = ROOT / "tb" / "cosim_top.sv"

# Model parameters (architecture, section 6; SI units), and those with a default.
REQUIRED = (
    "vdd", "bank_a", "bank_b", "bank_c", "kr1", "kr2",
    "icp0", "icp_w0", "icp_w1", "icp_w2", "icp_w3", "icp_w4",
    "fvc_ratio", "tpi", "fvc_serr", "cs", "ch", "cf", "cc", "ron",
    "vmid", "vlo", "vhi", "rvpre",
    "pfd_tck", "pfd_trst", "ph_tff", "ph_ts", "ph_tpt", "ph_tgap1", "ph_tp1", "ph_tgap2", "ph_tp2",
    "ph_tclr", "start_d0", "start_tau",
)
DEFAULTS = {
    "pfd_tskew": 0.0,      # detector's term of the static offset
    "cp_mis": 0.0,         # pump's dn over up mismatch
    "cp_leak": 0.0,        # A, out of vs
    "rpre": 300.0,         # ohm, the filter's preset switches
    "div_tr": 40e-12,      # s, divided edge 10-90 %
    "fref": 125e6,         # Hz
}

# The host's programs (tb/cosim_top.sv) by case name, and each case's stimulus after the host's
# request: a reference step (s), the reference stopped (for ref_gap seconds when that is set), no
# reference at all, a relative jump of the oscillator's frequency, a leakage out of vs sweeping one
# sine period (A, s).
CASES = {
    "m4": 1, "m5": 2, "m6": 3, "m7": 4,
    "band_bottom": 5, "band_top": 6, "below_band0": 7, "above_band31": 8,
    "kv_low": 9, "kv_high": 10, "kv_fail": 11,
    "offset_sweep": 12, "ref_step": 13, "relock": 14, "ref_loss": 15,
    "m_refused": 16, "restart": 17, "lock_poll": 18, "disable_noref": 19, "enable_noref": 20,
    "ref_return": 21,
}
STIMULUS = {"ref_step": 0.0, "ref_stop": 0, "ref_gap": 0.0, "ref_off": 0, "fjump": 0.0,
            "leak_amp": 0.0, "leak_period": 4e-6}
CASE_STIMULUS = {
    "ref_step": {"ref_step": 200e-12},
    "ref_loss": {"ref_stop": 1},
    "disable_noref": {"ref_stop": 1},
    "ref_return": {"ref_stop": 1, "ref_gap": 3e-6},
    "enable_noref": {"ref_off": 1},
    "relock": {"fjump": 0.2},
    "offset_sweep": {"leak_amp": 1.7e-6, "leak_period": 4e-6},
}

# event outputs of the deck, in its eprint's order
PINS = ["en", "preset", "run", "vsel1", "vsel0", "b4", "b3", "b2", "b1", "b0",
        "t4", "t3", "t2", "t1", "t0", "m1", "m0", "stim", "mark", "done", "fail",
        "s7", "s6", "s5", "s4", "s3", "s2", "s1", "s0"]
REF_T0 = 10e-9          # first reference edge
HCLK_PERIOD = 19.73e-9  # about 50 MHz, asynchronous to ref
HCLK_T0 = 3.3e-9
LOGIC_DELAY = 100e-12   # d_cosim: from an input edge to the logic's outputs
SETTLE_PS = 50.0        # lock: offset within 50 ps of its final value
FINAL_WINDOW = 200e-9   # final offset: mean over the last 200 ns


class ModelLoopError(coedra.BenchError):
    pass


# ---------------------------------------------------------------- building
def build_osdi():
    """Compile model/*.va (make model); the paths of the blocks this deck loads."""
    r = subprocess.run(["make", "-s", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelLoopError(f"make model failed:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    paths = [OSDI_DIR / f"{n}.osdi" for n in VA]
    for p in paths:
        if not p.exists():
            raise ModelLoopError(f"missing {p}")
    return paths


def build_logic(outdir):
    """Build tb/cosim_top.sv and rtl/*.sv into OUTDIR/logic.so with vlnggen (Verilator); fail
    if the build does not give a library."""
    outdir = Path(outdir)
    if outdir.exists():
        shutil.rmtree(outdir)
    outdir.mkdir(parents=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ModelLoopError("no rtl/*.sv")
    # vlnggen names its library after the first argument that ends in .v: none here, so it
    # writes ".so", renamed below
    cmd = ["ngspice", "-b", "--", "vlnggen", "--top-module", "cosim_top", "-Wno-fatal",
           str(WRAPPER)] + [str(p) for p in rtl]
    r = subprocess.run(cmd, cwd=outdir, capture_output=True, text=True)
    lib = outdir / ".so"
    if r.returncode != 0 or not lib.exists():
        raise ModelLoopError(f"vlnggen failed in {outdir}:\n{r.stdout[-3000:]}\n{r.stderr[-2000:]}")
    (outdir / "build.log").write_text(r.stdout + r.stderr)
    lib.rename(outdir / "logic.so")
    return outdir / "logic.so"


# ---------------------------------------------------------------- the deck's parameters
def case_params(params, number, stimulus, t_stop, t_max):
    """Text of case.inc: the model's figures, the case's number and stimulus, the run."""
    missing = [k for k in REQUIRED if k not in params]
    if missing:
        raise ModelLoopError(f"model parameters missing: {', '.join(missing)}")
    unknown = [k for k in params if k not in REQUIRED and k not in DEFAULTS]
    if unknown:
        raise ModelLoopError(f"unknown model parameters: {', '.join(unknown)}")
    p = dict(DEFAULTS)
    p.update(params)
    for k, v in p.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ModelLoopError(f"model parameter {k} = {v!r} is not a number")
    bad = [k for k in stimulus if k not in STIMULUS]
    if bad:
        raise ModelLoopError(f"unknown stimulus keys: {', '.join(bad)}")
    s = dict(STIMULUS)
    s.update(stimulus)
    if not 1 <= number <= 31:
        raise ModelLoopError(f"case number {number} out of 1..31")
    lines = ["* written by benches/lib/modelloop.py"]
    lines.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in p.items()))
    lines.append(".param tref={1/fref}")
    lines.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in s.items()))
    bits = coedra.bits(number, 5)
    lines.append(".param " + " ".join(f"case_b{4 - i}={b}" for i, b in enumerate(bits)))
    lines.append(f".param ref_t0={REF_T0:.6g} hclk_t0={HCLK_T0:.6g} hclk_per={HCLK_PERIOD:.6g}"
                 f" logic_delay={LOGIC_DELAY:.6g}")
    lines.append(f".param tstep={t_max:.6g} tstop={t_stop:.9g} tmax={t_max:.6g}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- reading the run
def read_events(path, names):
    """An eprint listing of NAMES -> (times, values): values[k][i] is 0, 1 or -1 (unknown)."""
    text = Path(path).read_text() if Path(path).exists() else ""
    m = re.search(r"^Time or Step\s*\n(.*?)\n\s*\n(.*?)(?:\n\s*\n|\Z)", text, re.S | re.M)
    if not m:
        raise ModelLoopError(f"no events in {path}")
    got = [n.strip() for n in m.group(1).splitlines() if n.strip()]
    want = [f"d_{n}" for n in names]
    if got != want:
        raise ModelLoopError(f"{path}: event nodes {got}, expected {want}")
    times, rows = [], []
    for line in m.group(2).splitlines():
        f = line.split()
        if not f:
            continue
        if len(f) != len(names) + 1:
            raise ModelLoopError(f"{path}: unparsed event line {line!r}")
        times.append(float(f[0]))
        rows.append([{"0": 0, "1": 1}.get(v[0], -1) for v in f[1:]])
    if not rows:
        raise ModelLoopError(f"no events in {path}")
    return np.array(times), np.array(rows, int).T


def history(times, values):
    """(times, values) of a pin reduced to its changes, first entry at the first event."""
    keep = np.concatenate([[True], values[1:] != values[:-1]])
    return times[keep], values[keep]


def word(values, names, bits):
    """The integer of BITS (most significant first) from the rows of VALUES named NAMES; fails
    on an unknown bit."""
    out = np.zeros(values.shape[1], int)
    for b in bits:
        v = values[names.index(b)]
        if np.any(v < 0):
            raise ModelLoopError(f"pin {b} unknown in the events")
        out = out * 2 + v
    return out


def level_at(times, values, t):
    """The value a stepwise signal holds at time T (its last change at or before T)."""
    k = np.searchsorted(times, t, side="right") - 1
    if k < 0:
        raise ModelLoopError(f"no value before {t * 1e6:.3f} us")
    return int(values[k])


def rises(times, values):
    """Times at which a stepwise 0/1 signal goes from 0 to 1."""
    v = np.asarray(values)
    k = np.nonzero((v[1:] == 1) & (v[:-1] == 0))[0] + 1
    return np.asarray(times)[k]


def changes(times, values):
    """Times at which a stepwise signal changes."""
    v = np.asarray(values)
    k = np.nonzero(v[1:] != v[:-1])[0] + 1
    return np.asarray(times)[k]


_HOST = re.compile(r"^(PASS|FAIL|INFO) case (\d+)(.*)$", re.M)
_INFO = re.compile(r"step (\d+) \(([^)]*)\): reg 0x([0-9a-fA-F]) = 0x([0-9a-fA-F]{4})")


def host_lines(log, number):
    """The host's verdict: (passed, fail lines, reads {step name: value}). Fails when the log
    holds no verdict for the case or lines of another case."""
    passed, fails, reads, verdicts = False, [], {}, 0
    for kind, n, rest in _HOST.findall(log):
        if int(n) != number:
            raise ModelLoopError(f"host line of case {n} in the log of case {number}")
        line = f"{kind} case {n}{rest}"
        if kind == "INFO":
            m = _INFO.search(rest)
            if not m:
                raise ModelLoopError(f"unparsed host line {line!r}")
            reads[m.group(2)] = int(m.group(4), 16)
        elif kind == "FAIL":
            fails.append(line)
            if re.match(r": \d+ checks failed", rest):
                verdicts += 1
        else:
            passed = True
            verdicts += 1
    if verdicts != 1:
        raise ModelLoopError(f"case {number}: {verdicts} host verdicts in the log, expected 1")
    return passed and not fails, fails, reads


def offsets(ref_edges, div_edges):
    """For each divided rising edge, (time, offset from the nearest reference rising edge)."""
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        return div_edges[:0], div_edges[:0]
    k = np.clip(np.searchsorted(ref_edges, div_edges), 1, len(ref_edges) - 1) if len(ref_edges) > 1 \
        else np.zeros(len(div_edges), int)
    lo = ref_edges[np.maximum(k - 1, 0)]
    hi = ref_edges[k]
    d = np.where(np.abs(div_edges - lo) <= np.abs(div_edges - hi), div_edges - lo, div_edges - hi)
    return div_edges, d


def settle(t_div, offs, t0, t1, tol=SETTLE_PS * 1e-12, window=FINAL_WINDOW):
    """(final offset, settling time) of the divided edges in [t0, t1]: the final offset is the
    mean over the last WINDOW; the settling time is that of the first edge after the last one
    more than TOL from it. Fails when the window holds fewer than 8 edges or its offsets spread
    over more than 2 TOL (no lock to settle to)."""
    sel = (t_div >= t0) & (t_div <= t1)
    t, o = t_div[sel], offs[sel]
    last = t >= t1 - window
    if last.sum() < 8:
        raise ModelLoopError(f"{last.sum()} divided edges in the last {window * 1e9:.0f} ns "
                             f"before {t1 * 1e6:.3f} us")
    final = float(np.mean(o[last]))
    if np.ptp(o[last]) > 2 * tol:
        raise ModelLoopError(f"offsets spread {np.ptp(o[last]) * 1e12:.0f} ps in the last "
                             f"{window * 1e9:.0f} ns before {t1 * 1e6:.3f} us: not settled")
    out = np.nonzero(np.abs(o - final) > tol)[0]
    t_settle = t[0] if len(out) == 0 else t[min(out[-1] + 1, len(t) - 1)]
    return final, float(t_settle)


# ---------------------------------------------------------------- one run
def run(params, case, rundir, t_stop, *, number=None, stimulus=None, logic_so=None,
        t_max=100e-12, timeout_s=1800):
    """Run CASE (a name of CASES, or any name with NUMBER) with the model PARAMS in RUNDIR
    until the host ends its program or T_STOP. Returns a dict:
      passed, fails, reads     the host's verdict, its FAIL lines, the registers it read
      lock_us                  first enable (first mark) to the later of host lock and the divided
                               edge offset within 50 ps of its final value (None without a lock)
      offset_ps                final offset (None without a lock)
      band, trim, kv, count    register reads (None when the host did not read them)
      status                   the last polled STATUS low byte
      pins                     {pin: (times, values)} of the logic's and the host's outputs
      marks                    times of the host's marks
      ref, div                 rising edge times at the detector (s)
      t_end                    the end of the data
    Raises ModelLoopError on a failed simulation or a missing result."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if number is None:
        if case not in CASES:
            raise ModelLoopError(f"unknown case {case!r}")
        number = CASES[case]
    stim = dict(CASE_STIMULUS.get(case, {}))
    stim.update(stimulus or {})
    osdi = build_osdi()
    if logic_so is None:
        logic_so = build_logic(rundir / "logic")
    logic_so = Path(logic_so).resolve()
    if not logic_so.exists():
        raise ModelLoopError(f"missing {logic_so}")

    (rundir / "case.inc").write_text(case_params(params, number, stim, t_stop, t_max))
    for name, target in (("model", ROOT / "model"), ("logic.so", logic_so)):
        link = rundir / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    for f in ("analog.txt", "events.txt"):
        (rundir / f).unlink(missing_ok=True)
    log = coedra.ngspice_paused(DECK.read_text(), rundir, "logic_loop", timeout_s=timeout_s,
                                extra_osdi=osdi)
    return measure(rundir, log, case, number, t_stop)


def measure(rundir, log, case, number, t_stop):
    """The result dict of run() from a finished run's files."""
    rundir = Path(rundir)
    passed, fails, reads = host_lines(log, number)
    times, values = read_events(rundir / "events.txt", PINS)
    pins = {n: history(times, values[k]) for k, n in enumerate(PINS)}
    if not (rundir / "analog.txt").exists():
        raise ModelLoopError(f"no analog.txt in {rundir}")
    data = coedra.read_wrdata(rundir / "analog.txt")
    if data.shape[1] != 4:
        raise ModelLoopError(f"analog.txt: {data.shape[1]} columns, expected 4")
    t = data[:, 0]
    t_end = float(t[-1])
    done = pins["done"]
    if done[1][-1] != 1:
        coedra.reached(t, t_stop, f"case {case}")
        raise ModelLoopError(f"case {case}: the host had not ended its program at "
                             f"{t_end * 1e6:.3f} us")
    half = params_half(data)
    ref = edges_up(t, data[:, 1], half)
    div = edges_up(t, data[:, 2], half)
    marks = changes(*pins["mark"])
    status_word = word(values, PINS, ["s7", "s6", "s5", "s4", "s3", "s2", "s1", "s0"])
    lock_t, lock_v = history(times, status_word & 1)
    result = {
        "case": case, "number": number, "passed": passed, "fails": fails, "reads": reads,
        "pins": pins, "marks": marks, "ref": ref, "div": div, "t_end": t_end,
        "status": int(status_word[-1]), "status_history": history(times, status_word),
        "lock_history": (lock_t, lock_v), "vctrl": (t, data[:, 3]),
        "lock_us": None, "offset_ps": None, "host_lock_us": None, "lock_note": "no host lock",
    }
    for key, name in (("band", "band"), ("trim", "trim"), ("kv", "kv"), ("count", "count")):
        result[key] = reads.get(name)
    result["band_pins"] = history(times, word(values, PINS, ["b4", "b3", "b2", "b1", "b0"]))
    result["trim_pins"] = history(times, word(values, PINS, ["t4", "t3", "t2", "t1", "t0"]))
    result["vsel_pins"] = history(times, word(values, PINS, ["vsel1", "vsel0"]))
    result["m_pins"] = history(times, word(values, PINS, ["m1", "m0"]))
    # lock from the first mark (the enable) to the next mark or the end
    if len(marks):
        t0 = marks[0]
        t1 = marks[1] if len(marks) > 1 else t_end
        locks = [x for x in rises(lock_t, lock_v) if t0 < x <= t1]
        if locks:
            result["host_lock_us"] = (locks[0] - t0) * 1e6
            t_div, offs = offsets(ref, div)
            try:
                final, t_settle = settle(t_div, offs, t0, t1)
            except ModelLoopError as e:
                result["lock_note"] = f"host lock, offset not settled: {e}"
            else:
                result["lock_us"] = (max(locks[0], t_settle) - t0) * 1e6
                result["offset_ps"] = final * 1e12
    return result


def params_half(data):
    """Mid swing of the reference's column (half its largest value)."""
    hi = float(np.max(data[:, 1]))
    if hi <= 0.1:
        hi = 1.2
    return hi / 2


def edges_up(t, v, level):
    """Rising crossings of LEVEL, by linear interpolation."""
    a = v >= level
    k = np.nonzero(~a[:-1] & a[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# ---------------------------------------------------------------- the model's own law
def divided_frequency(params, band, m, v):
    """The oscillator block's divided frequency (Hz) at BAND, M and control voltage V, after
    its start-up (divosc_bank's equations)."""
    nb = 31 - band
    fmid = 1 / (params["bank_a"] + params["bank_b"] * nb + params["bank_c"] * nb * nb)
    dv = min(max(v, 0.0), params["vdd"]) - params["vdd"] / 2
    return fmid * (1 + params["kr1"] * dv + params["kr2"] * dv * dv) / (4 * m)


def band_counts(params, m, cycles=64):
    """Divided edges in CYCLES reference cycles at vmid, for each band (unrounded)."""
    fref = params.get("fref", DEFAULTS["fref"])
    return np.array([cycles * divided_frequency(params, b, m, params["vmid"]) / fref
                     for b in range(32)])


def kv_count(params, band, m, cycles=128):
    """The Kv count the logic should read: divided edges in CYCLES at vhi less those at vlo."""
    fref = params.get("fref", DEFAULTS["fref"])
    return cycles * (divided_frequency(params, band, m, params["vhi"])
                     - divided_frequency(params, band, m, params["vlo"])) / fref
