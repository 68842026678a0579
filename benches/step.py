#!/usr/bin/env python3
"""Bench step: the settling run with the fitted behavioural oscillator and dividers, and the
model's response to the same reference step (architecture, section 7)."""
import concurrent.futures as cf
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
import lockmeas  # noqa: E402
import settle  # noqa: E402
import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402

BENCH = "step"
FREF = lockmeas.FREF
TREF = lockmeas.TREF
M = 7
TRIM_BEFORE = 10            # R-11's case: the code before the trim rule's is written in the hold
STEP_PS = 200.0
TD = 1e-9                   # first reference edge at the source
START_ERROR = -0.55e-9      # divided edge less reference edge at release
LEAVES = ["ref_rx", "tspc_dff", "pfd_drv", "cp", "dlf_phase", "dlf", "fvc", "bias_gen", "vco_ctl"]
FIT_LEAVES = ["vco_ctl", "vco_ring", "outbuf", "cml_div2", "cml2cmos", "tspc_div23", "bias_gen"]
STDCELLS = coedra.STDCELLS
OSDI = coedra.ROOT / "build" / "osdi"
DIV_K = 8                   # the block's divided phase over its state pair's angle

# Band for 3.5 GHz and a guess of the lock voltage: the tuning bench's, and at tt and ss_hot this
# bench's own fit (its runs start from the operating point as the loop deck does, and read 8 to
# 12 mV above the tuning bench)
OPERATING = {
    "tt": {"band": 23, "vguess": 0.7246},
    "ss_hot": {"band": 26, "vguess": 0.5948},
    "ff_cold": {"band": 20, "vguess": 0.6735},
}
# supplies and enable on from the operating point, so bias_gen is at its working point at t = 0
# (its own start-up takes 111..289 ns); release is no earlier than START
START = 20e-9
BIAS_MATCH = 0.02           # icp_ref's current at t = 0 against its value before release
# blocks run: the FVC servo's settling after START, from vr = vs and vo = vdd/2 (at ss_hot vo
# overshoots and comes back at about 0.3 mV a cycle 500 ns after START; with the pump pairs first,
# vo still moved 3.2 and 5.1 mV in the last eight cycles of a 537 ns run at tt and ff_cold)
SERVO_TIME = {"tt": 800e-9, "ss_hot": 800e-9, "ff_cold": 800e-9}
# the pump pairs come first, while the servo settles; the servo then runs on without them for at
# least SERVO_QUIET, and the FVC source is read over its last 100 ns
SERVO_QUIET = 120e-9
# settled: vo moves by under 3 mV over the last eight cycles, under 70 nA of Isink at the servo's
# 22 uS (about 1 ps of offset); at ff_cold vo wanders by about 2 mV
SERVO_SETTLED = 3e-3
# blocks run: pump pulse pairs, divided edge less reference edge, each held PAIR_CYCLES and
# averaged over the last PAIR_MEAN (the pump's charge a cycle rings with about 36 ns at tt:
# docs/notes/step-cp-static-up.md)
PAIR_PS = (-150.0, 150.0)
PAIR_CYCLES = 24
PAIR_MEAN = 20

# fit runs, one a held control voltage (the guess less and plus FIT_DV), side by side, from the
# operating point with en high: kicked until FIT_KICKS, then timed over two windows of FIT_CYCLES
# divided periods ending at FIT_END, the second for the fit and both for the ring's drift
FIT_DV = 0.025
FIT_KICKS = 20e-9
FIT_END = 100e-9
FIT_CYCLES = 4
FIT_MAXSTEP = ("15p", "10p")

MAXSTEP = "100p"            # settling and variant runs (docs/notes/step-runtime.md)
# the model's bridges see an edge at the first step past its crossing: at 20 ps its lock offset
# moved by up to 10 ps against the terms carried, at 1 ps within 0.7 ps (notes: loop static
# offset terms)
MODEL_MAXSTEP = "1p"
# settling run: checked from FIRST_CHECK after release every CHECK_CYCLES reference cycles; the
# step comes once the drift between the last two 100 ns windows is under SETTLED_PS at two checks
# in a row (the row allows 10 ps), and at the latest LAST_CHECK after release
FIRST_CHECK = 500e-9
CHECK_CYCLES = 5
LAST_CHECK = 1100e-9
SETTLED_PS = 5.0
RESPONSE_TIME = 170e-9      # step to stop: 21 divided edges
# the model's run is checked the same way, to a later last check (it settles more slowly than
# the transistor run at ss_hot and costs seconds)
MODEL_LAST_CHECK = 2000e-9
VARIANT_AFTER = 110e-9      # variant: release to stop


def timed(fn, *args):
    t0 = time.time()
    out = fn(*args)
    return out, time.time() - t0


def parallel(jobs):
    """Run (name, fn, args) jobs side by side, at most STEP_JOBS (default 3) at once, so that
    corners run together can share three ngspice runs; returns {name: (result, wall_s)}."""
    with cf.ThreadPoolExecutor(max_workers=int(os.environ.get("STEP_JOBS", "3"))) as pool:
        futs = {name: pool.submit(timed, fn, *args) for name, fn, args in jobs}
        return {name: f.result() for name, f in futs.items()}


def trim_sources(corner, code, code_after=None, t_change=None):
    """Trim pins as sources: CODE, or CODE until T_CHANGE and CODE_AFTER from then."""
    lines = []
    for k, b in enumerate(coedra.bits(code, 5)):
        pin = f"trim{4 - k}"
        if code_after is None:
            lines.append(f"Vt{4 - k} {pin} 0 {corner.vdd * b:g}")
        else:
            b2 = coedra.bits(code_after, 5)[k]
            pts = settle.step_pwl([t_change], [corner.vdd * b, corner.vdd * b2])
            lines.append(f"Vt{4 - k} {pin} 0 PWL({settle.pwl(pts)})")
    return "\n".join(lines)


def ref_times(t):
    """The first rising edge of the reference source at or after T (its start, not its 50 %)."""
    return TD + math.ceil((t - TD) / TREF - 1e-9) * TREF


# ------------------------------------------------------------------ fit run
def fit_deck(corner, vctrl, maxstep):
    op = OPERATING[corner.name]
    span = (FIT_CYCLES + 0.2) * TREF
    windows = [(FIT_END - 2 * span, FIT_END - span), (FIT_END - span, FIT_END)]
    bands = "\n".join(f"Vb{4 - k} band{4 - k} 0 {corner.vdd * b:g}"
                      for k, b in enumerate(coedra.bits(op["band"], 5)))
    kicks = " ".join(f"{k:g}n 0 {k + 0.05:g}n 100u {k + 0.15:g}n 100u {k + 0.2:g}n 0"
                     for k in range(1, int(FIT_KICKS * 1e9), 5))
    text = settle.fill(
        "step_fit.sp", tag=corner.tag, band=op["band"], header=corner.header_text,
        cells=coedra.cells(FIT_LEAVES), stdcells=STDCELLS, root=coedra.ROOT, vdd=corner.vdd,
        vcc=corner.vcc, band_sources=bands, vctrl=f"{vctrl:.5f}", kicks=kicks,
        nodeset=loop.bias_nodeset(corner, "xbias"), t_stop=f"{FIT_END:.6g}", maxstep=maxstep)
    return text, windows


def fit_run(corner, d, name, vctrl):
    """One fit run at a held VCTRL; one rerun at a finer step when the ring's self-heating model
    stops Newton ("timestep too small" after "temperature limiting function received NaN", seen
    once at tt with 15 ps). Returns the frequencies of its two windows and the data."""
    for k, maxstep in enumerate(FIT_MAXSTEP):
        text, windows = fit_deck(corner, vctrl, maxstep)
        sub = d / (name if k == 0 else f"{name}_{maxstep}")
        try:
            coedra.ngspice(text, sub, "fit", timeout_s=3 * 3600)
        except coedra.BenchError as e:
            if "timestep too small" not in str(e).lower() or maxstep == FIT_MAXSTEP[-1]:
                raise
            continue
        data = settle.read(sub / "fit.dat", 3, FIT_END, f"{name} run")
        return {"v": vctrl, "data": data, "windows": windows, "maxstep": maxstep}


def window_frequency(corner, run):
    """Divided frequency in each window of a fit run, its edges, and the divide ratio check."""
    t = run["data"][:, 0]
    div = lockmeas.rising_edges(t, run["data"][:, 1], corner.vdd / 2)
    ck = lockmeas.rising_edges(t, run["data"][:, 2], corner.vdd / 2)
    out = []
    for t0, t1 in run["windows"]:
        e = div[(div >= t0) & (div < t1)]
        if len(e) < FIT_CYCLES:
            raise coedra.BenchError(f"fit run at {run['v']:.3f} V: {len(e)} divided edges between "
                                    f"{t0 * 1e9:.0f} and {t1 * 1e9:.0f} ns")
        counts = lockmeas.cycles_between(e, ck)
        if np.any(counts != M):
            raise coedra.BenchError(f"fit run at {run['v']:.3f} V: ck4 edges per divided period "
                                    f"{counts.tolist()}, not {M}")
        out.append(((len(e) - 1) / (e[-1] - e[0]), 0.5 * (e[0] + e[-1]), e))
    return out


class FitOutside(coedra.BenchError):
    def __init__(self, vlock, text):
        super().__init__(text)
        self.vlock = vlock


def analyse_fit(corner, runs):
    """The line through the two held voltages' frequencies (second windows, the same time after
    the start in both runs), its lock voltage, the ring's drift, divm's duty, its edge at div and
    at its output stage's input (divi), and that stage's delay."""
    pts, drifts = [], []
    for r in runs:
        (f1, t1, _), (f2, t2, e2) = window_frequency(corner, r)
        pts.append((r["v"], f2))
        drifts.append((f2 - f1) / (t2 - t1))
    v0, coef, _ = settle.polyfit_frequency(pts, 1)
    coef = coef + [0.0]
    if coef[1] <= 0:
        raise coedra.BenchError(f"fit: the divided frequency does not rise with vctrl: {pts}")
    vlock = v0 + (FREF - coef[0]) / coef[1]
    lo, hi = min(v for v, _ in pts), max(v for v, _ in pts)
    if not lo - 0.05 <= vlock <= hi + 0.05:
        raise FitOutside(vlock, f"fit: lock voltage {vlock:.3f} V is far outside the held "
                                f"{lo:.3f}..{hi:.3f} V")
    r = runs[0]
    t = r["data"][:, 0]
    div = r["data"][:, 1]
    rise = lockmeas.rising_edges(t, div, corner.vdd / 2)
    fall = lockmeas.rising_edges(t, -div, -corner.vdd / 2)
    e = rise[rise >= r["windows"][1][0]]
    f = np.array([fall[fall > x][0] for x in e[:-1]])
    duty = float(np.mean((f - e[:-1]) * pts[0][1]))
    sel = (t >= e[-2] - 0.3e-9) & (t <= e[-2] + 0.3e-9)
    divi = lockmeas.rising_edges(t[sel], r["data"][sel, 3], corner.vdd / 2)
    if len(divi) != 1:
        raise coedra.BenchError("fit run: no single edge at divm's output stage's input")
    return {"v0": v0, "coef": coef, "vlock": vlock, "kv": coef[1], "drift_rate": max(drifts, key=abs),
            "duty": duty, "tr": edge_time(t[sel], div[sel], corner.vdd),
            "tr_in": edge_time(t[sel], r["data"][sel, 3], corner.vdd),
            "t_buf": float(e[-2] - divi[0]), "points": pts}


def edge_time(t, v, vdd):
    """10-90 % rise time of one rising edge."""
    t10 = lockmeas.rising_edges(t, v, 0.1 * vdd)
    t90 = lockmeas.rising_edges(t, v, 0.9 * vdd)
    if len(t10) != 1 or len(t90) != 1:
        raise coedra.BenchError("fit run: no single divided edge to time")
    return float(t90[0] - t10[0])


# ------------------------------------------------------------------ short runs
def blocks_run(corner, d, code):
    """The pump at trim CODE driven by the detector with the divided edge first PAIR_PS[0] and then
    PAIR_PS[1] from the reference's, its charge a cycle into the held vs at each, whose slope is
    the pump current that the loop sees; the FVC servo settled with vs held at the guess of the
    lock voltage, its nodes sampled; the FVC source that the pump mirrors out; and ref_rx's
    delay with its real loads."""
    vg = OPERATING[corner.name]["vguess"]
    t_pfd = ref_times(START) + TREF / 2
    t_swap = t_pfd + PAIR_CYCLES * TREF
    t_off = t_swap + PAIR_CYCLES * TREF
    t_stop = ref_times(max(t_off + SERVO_QUIET, START + SERVO_TIME[corner.name]))
    lvl = corner.vdd
    rx = 90e-12                                  # a first figure for the placement only
    text = settle.fill(
        "step_blocks.sp", tag=corner.tag, code=code, header=corner.header_text,
        cells=coedra.cells(LEAVES), stdcells=STDCELLS, root=coedra.ROOT, vdd=lvl,
        vcc=corner.vcc, trim_sources=trim_sources(corner, code), td=f"{TD:g}",
        pw=f"{TREF / 2 - 100e-12:.6g}", tref=f"{TREF:g}", vhold=f"{vg:.4f}",
        vo_start=f"{lvl / 2:g}", lead_ps=f"{PAIR_PS[0]:g}", lag_ps=f"{PAIR_PS[1]:g}",
        td_a=f"{TD + 25e-12 + rx + PAIR_PS[0] * 1e-12:.6g}",
        td_b=f"{TD + 25e-12 + rx + PAIR_PS[1] * 1e-12:.6g}", pwd=f"{0.43 * TREF:.6g}",
        t_swap=f"{t_swap:.6g}", t_pfd=f"{t_pfd:.6g}", t_pfd_end=f"{t_pfd + 50e-12:.6g}",
        t_pfd_off=f"{t_off:.6g}", t_pfd_off_end=f"{t_off + 50e-12:.6g}", t_stop=f"{t_stop:.6g}",
        maxstep="100p")
    coedra.ngspice(text, d / "blocks", "blocks", timeout_s=3600)
    data = settle.read(d / "blocks" / "blocks.dat", 11, t_stop, "blocks run")
    tb = data[:, 0]
    src = lockmeas.rising_edges(tb, data[:, 1], lvl / 2)
    ref = lockmeas.rising_edges(tb, data[:, 2], lvl / 2)
    div = lockmeas.rising_edges(tb, data[:, 8], lvl / 2)
    late = src >= START
    n = min(np.count_nonzero(late), len(ref[ref >= START]))
    rxd = ref[ref >= START][:n] - src[late][:n]
    if n < 3 or np.any(np.abs(rxd) > 1e-9):
        raise coedra.BenchError("blocks run: reference edges at ref_rx's output do not follow "
                                "its input")
    # charge a cycle (from mid-cycle to mid-cycle) and offset over the last PAIR_MEAN cycles
    pairs, swing = [], []
    for t_end in (t_swap, t_off):
        t1 = t_end - 0.1e-9
        t0 = t1 - PAIR_MEAN * TREF
        q = settle.mean_between(tb, data[:, 3], t0, t1) * TREF
        each = [settle.mean_between(tb, data[:, 3], t0 + k * TREF, t0 + (k + 1) * TREF) * TREF
                for k in range(PAIR_MEAN)]
        swing.append(float(np.ptp(each)))
        _, off = lockmeas.window_offsets(ref, div, t0, t1)
        if len(off) < PAIR_MEAN - 1:
            raise coedra.BenchError("blocks run: too few divided edges in a pump window")
        pairs.append((float(np.mean(off)), q))
    (o1, q1), (o2, q2) = pairs
    icp = (q2 - q1) / (o2 - o1)
    if not 20e-6 < icp < 200e-6:
        raise coedra.BenchError(f"blocks run: pump current {icp * 1e6:.1f} uA from the pulse pairs")
    q0 = q1 - icp * o1
    srv = sampled(tb, data[:, 5:8], ref_times(t_stop - TREF), 9)
    return {"vs": vg, "icp": icp, "q0": q0, "pairs": pairs, "q_swing": max(swing),
            "ifvc": settle.mean_between(tb, data[:, 4], t_stop - 100e-9, t_stop),
            "icp_ref": bias_start(tb, data[:, 11], t_stop, "blocks run"),
            "rx": float(np.mean(rxd)), "vo": float(srv[-1, 0]), "vr_off": float(srv[-1, 1]) - vg,
            "vsrv": float(srv[-1, 2]), "servo_move": float(srv[-1, 0] - srv[0, 0]),
            "t_stop": t_stop}


def bias_start(t, i, t_late, name):
    """icp_ref's current at t = 0 (the operating point) and its mean over the 20 ns before
    T_LATE; fails unless they agree within BIAS_MATCH (the operating point is then the working
    one, not a start-up state)."""
    i0 = abs(float(i[0]))
    i1 = abs(settle.mean_between(t, i, t_late - 20e-9, t_late))
    if not (i1 > 1e-6 and abs(i0 / i1 - 1) <= BIAS_MATCH):
        raise coedra.BenchError(f"{name}: icp_ref {i0 * 1e6:.3f} uA at the operating point, "
                                f"{i1 * 1e6:.3f} uA later: bias_gen did not start at its working "
                                "point")
    return i0, i1


def sampled(t, cols, t_last, n):
    """COLS sampled 0.1 ns before each of the N reference edges (at the source) up to T_LAST:
    the same phase every cycle, so the servo's ripple drops out."""
    ts = [t_last - k * TREF - 0.1e-9 for k in reversed(range(n))]
    return np.array([[np.interp(x, t, c) for c in np.atleast_2d(cols.T)] for x in ts])


def caps_run(corner, d):
    return settle.filter_caps(corner, d, OPERATING[corner.name]["vguess"])


# ------------------------------------------------------------------ settling run and variant
def phase_ic(fit, t_edge):
    """Initial (x, y) of the block so that its divided edge falls at T_EDGE (and every TREF)."""
    phase = math.pi / 2 - math.pi * fit["duty"] - 2 * math.pi * FREF * t_edge
    return math.cos(phase / DIV_K), math.sin(phase / DIV_K)


def timing(variant=False):
    """Release, check and stop times. Release follows a falling reference edge, as the sequencer
    raises run clocked by that edge; the checks, and so the step, fall in the reference's low
    half. The step time and the stop come from the run itself."""
    if variant:
        t_trim = ref_times(START) + 0.2e-9
        t_rel = t_trim + 64 * TREF - 0.2e-9 + TREF / 2 + 0.25e-9
        return {"t_trim": t_trim, "t_rel": t_rel, "t_max": t_rel + VARIANT_AFTER}
    t_rel = ref_times(START) + TREF / 2 + 0.25e-9
    t_check0 = ref_times(t_rel + FIRST_CHECK) + 0.75 * TREF
    n = math.ceil((LAST_CHECK - FIRST_CHECK) / (CHECK_CYCLES * TREF) - 1e-9)
    t_last = t_check0 + n * CHECK_CYCLES * TREF
    return {"t_rel": t_rel, "t_check0": t_check0, "t_check_last": t_last,
            "t_max": t_last + RESPONSE_TIME}


def settle_deck(corner, fit, blocks, tm, maxstep, code, variant=False):
    t_ref50 = TD + 50e-12 + blocks["rx"]            # reference edge at the detector, first cycle
    # the block's edge at divi, the output stage's delay ahead of div
    x0, y0 = phase_ic(fit, t_ref50 - fit["t_buf"] + (0.0 if variant else START_ERROR))
    t_rel = tm["t_rel"]
    if variant:
        trims = trim_sources(corner, TRIM_BEFORE, code, tm["t_trim"])
        t_free = START / 2                           # the servo free through the hold
        t_check0 = t_last = tm["t_max"]              # no check and no step
    else:
        trims = trim_sources(corner, code)
        t_free = t_rel
        t_check0, t_last = tm["t_check0"], tm["t_check_last"]
    c = fit["coef"]
    return settle.fill(
        "step.sp", tag=corner.tag, header=corner.header_text, cells=coedra.cells(LEAVES),
        stdcells=STDCELLS, root=coedra.ROOT, vdd=corner.vdd, vcc=corner.vcc, trim_sources=trims,
        t_rel=f"{t_rel:.6g}", t_rel_end=f"{t_rel + 50e-12:.6g}", t_never="1",
        step_ps=f"{STEP_PS:g}", td=f"{TD:g}", td_step=f"{TD + STEP_PS * 1e-12:g}",
        pw=f"{TREF / 2 - 100e-12:.6g}", tref=f"{TREF:g}", f0=f"{c[0]:.9g}", kv=f"{c[1]:.6g}",
        kv2=f"{c[2]:.6g}", v0=f"{fit['v0']:.6g}", k=DIV_K, duty=f"{fit['duty']:.4f}",
        tr_in=f"{fit['tr_in']:.4g}", x0=f"{x0:.9f}", y0=f"{y0:.9f}",
        vhold=f"{fit['vlock']:.5f}",
        vr_start=f"{fit['vlock'] + blocks['vr_off']:.5f}", vo_start=f"{blocks['vo']:.5f}",
        vsrv_start=f"{blocks['vsrv']:.5f}", t_srvfree=f"{t_free:.6g}",
        t_srvfree_end=f"{t_free + 50e-12:.6g}",
        checks=checks(corner, t_check0, t_last, tm["t_max"], "2p", maxstep, variant))


def checks(corner, t_check0, t_last, t_max, tstep, maxstep, no_step=False):
    """The control block's transient with its checks and the step (benches/step_checks.sp)."""
    return settle.fill(
        "step_checks.sp", no_step=int(no_step), vmid=f"{corner.vdd / 2:g}", half=f"{TREF / 2:g}",
        tref=f"{TREF:g}", t_check0=f"{t_check0:.12g}", t_check_last=f"{t_last:.12g}",
        chunk=f"{CHECK_CYCLES * TREF:.12g}", margin=f"{SETTLED_PS * 1e-12:g}",
        margin_ps=f"{SETTLED_PS:g}", response=f"{RESPONSE_TIME:.12g}", t_max=f"{t_max:.12g}",
        tstep=tstep, maxstep=maxstep)


COLS = ["src", "ref", "div", "vctrl", "vs", "up", "dn", "pt", "p1", "p2", "pd", "vo", "vr", "vsrv",
        "icp", "pr", "q_cp", "q_fvc"]


def checked_run(text, d, name, dat, cols, tm, osdi, timeout_s):
    """One run of a deck with the checks; its step time and checks from its log, and its data."""
    log = coedra.ngspice_paused(text, d / name, name, timeout_s=timeout_s, extra_osdi=osdi)
    out = {"t_step": None, "checks": settle.printed(log, "check_drift")}
    if "t_check0" in tm:
        out["t_step"] = coedra.meas(log, "step_time")
        t_stop = coedra.meas(log, "end_time")
        if not tm["t_check0"] - 1e-12 <= out["t_step"] <= tm["t_check_last"] + 1e-12:
            raise coedra.BenchError(f"{name} run: step at {out['t_step'] * 1e9:.3f} ns, outside "
                                    "its checks")
    else:
        t_stop = tm["t_max"]
    data = settle.read(d / name / dat, len(cols), t_stop, f"{name} run")
    out["t_stop"] = t_stop
    return out | {k: data[:, i + 1] for i, k in enumerate(cols)} | {"t": data[:, 0]}


def settle_run(corner, d, name, text, tm):
    """One settling or variant run."""
    return checked_run(text, d, name, "step.dat", COLS, tm, [OSDI / "divosc.osdi"], 3 * 3600)


def check_step(t, v, t_first, t_step, name):
    """A reference's rising edges (the first at T_FIRST): on time before T_STEP, STEP_PS later
    after it."""
    e = lockmeas.rising_edges(t, v, v.max() / 2)
    late = (e - t_first) / TREF
    late = (late - np.round(late)) * TREF
    before, after = late[e < t_step], late[e > t_step]
    if (len(before) < 3 or len(after) < 3 or np.max(np.abs(before)) > 2e-12
            or np.max(np.abs(after - STEP_PS * 1e-12)) > 2e-12):
        raise coedra.BenchError(f"{name}: the reference step did not come at {t_step * 1e9:.3f} ns")


def edges(run, vdd):
    return (lockmeas.rising_edges(run["t"], run["ref"], vdd / 2),
            lockmeas.rising_edges(run["t"], run["div"], vdd / 2))


def pulses(t, v, vdd, t0, t1):
    """(rise, fall) pairs of a logic signal whose rise lies in [t0, t1)."""
    r = lockmeas.rising_edges(t, v, vdd / 2)
    f = lockmeas.rising_edges(t, -v, -vdd / 2)
    out = []
    for x in r[(r >= t0) & (r < t1)]:
        nxt = f[f > x]
        if len(nxt):
            out.append((x, nxt[0]))
    return out


def fit_logic(run, vdd, t0, t1):
    """Delays of the model's detector, one-shot and filter phases from the transistor run's
    locked cycles in [t0, t1) (model/pfd_x.spice, dlf_phase_x.spice, oneshot_x.spice); the
    detector's clock delay is the ref path's, and the div path's difference is offset_terms'."""
    t = run["t"]
    ref, div = edges(run, vdd)
    up = pulses(t, run["up"], vdd, t0, t1)
    dn = pulses(t, run["dn"], vdd, t0, t1)
    pt = pulses(t, run["pt"], vdd, t0, t1 + TREF)
    p1 = pulses(t, run["p1"], vdd, t0, t1 + TREF)
    p2 = pulses(t, run["p2"], vdd, t0, t1 + TREF)
    pd = pulses(t, run["pd"], vdd, t0, t1)
    if min(len(up), len(dn), len(pt), len(p1), len(p2), len(pd)) < 5:
        raise coedra.BenchError("settling run: fewer than five locked cycles of up, dn, pt, p1, "
                                "p2 or the FVC one-shot to fit the model's delays")
    tg, tff, bridge = 20e-12, 150e-12, 16e-12   # gate, flip-flop, bridges (1 ps in, 15 ps out)
    rise_up = [r - ref[np.argmin(np.abs(ref - r))] for r, _ in up]
    tck = float(np.mean(rise_up)) - bridge
    width = float(np.mean([f - r for r, f in up] + [f - r for r, f in dn]))
    rows = []
    for (ru, fu), (rd, fd) in zip(up, dn):
        end = max(fu, fd)
        nxt = [next((p for p in ph if p[0] > end), None) for ph in (pt, p1, p2)]
        if None in nxt or nxt[2][1] - end > TREF:
            continue
        rows.append([end] + [x for p in nxt for x in p])
    if len(rows) < 5:
        raise coedra.BenchError("settling run: the filter phases do not follow the detector's "
                                "reset in the locked cycles")
    r = np.mean(np.array(rows)[:, 1:] - np.array(rows)[:, :1], axis=0)
    return {
        "pfd_tck": tck, "pfd_trst": width - tck,
        "ph_ts": r[0] - tff - 2 * tg, "ph_tpt": r[1] - r[0], "ph_tgap1": r[2] - r[1],
        "ph_tp1": r[3] - r[2], "ph_tgap2": r[4] - r[3], "ph_tp2": r[5] - r[4],
        "tpi": float(np.mean([f - x for x, f in pd])),
    }


def offset_terms(run, vdd, t0, t1, blocks):
    """The lock offset in [t0, t1) (a whole number of reference cycles) split into its terms.
    In lock the charges into the filter a cycle sum to zero: the pump's, Icp (w_up - w_dn) + its
    own charge at equal widths; the FVC's; and the rest (leakage, and any charge still moving in
    the filter). With w_up - w_dn = offset + the detector's skew (dn's path and reset less up's):
      offset = detector + pump + fvc + rest, each in ps:
      detector = offset - (w_up - w_dn)       the edges' shapes against the detector's paths
      pump     = (w_up - w_dn) - Q_cp / Icp   the pump's own charge at equal widths
      fvc      = - Q_fvc / Icp                the FVC's main sink against its source
      rest     = (Q_cp + Q_fvc) / Icp         all other charge into the filter
    Icp is the blocks run's slope."""
    t = run["t"]
    ref, div = edges(run, vdd)
    _, off = lockmeas.window_offsets(ref, div, t0, t1)
    up = pulses(t, run["up"], vdd, t0 - 1e-9, t1)
    dn = pulses(t, run["dn"], vdd, t0 - 1e-9, t1)
    pd = pulses(t, run["pd"], vdd, t0, t1)
    pr = pulses(t, run["pr"], vdd, t0, t1)
    dw = []
    for r, f in up:
        k = np.argmin([abs(x - r) for x, _ in dn])
        if abs(dn[k][0] - r) < TREF / 4:
            dw.append((f - r) - (dn[k][1] - dn[k][0]))
    if len(off) < 10 or len(dw) < 10 or min(len(pd), len(pr)) < 10:
        raise coedra.BenchError("settling run: fewer than ten locked cycles to split the offset")
    icp = blocks["icp"]
    n = math.floor((t1 - t0) / TREF + 1e-6)
    q_cp, q_fvc = (charge(t, run[k], t0, t0 + n * TREF) / n for k in ("q_cp", "q_fvc"))
    o, w = float(np.mean(off)), float(np.mean(dw))
    ref_rise = [edge_time(*win(t, run["ref"], x), vdd) for x in ref[(ref >= t0) & (ref < t1)][-3:]]
    div_rise = [edge_time(*win(t, run["div"], x), vdd) for x in div[(div >= t0) & (div < t1)][-3:]]
    return {
        "offset": o, "dw": w, "q_cp": q_cp, "q_fvc": q_fvc,
        "detector": o - w, "pump": w - q_cp / icp, "fvc": -q_fvc / icp,
        "rest": (q_cp + q_fvc) / icp,
        "tpi_main": float(np.mean([f - x for x, f in pd])),
        "tpi_replica": float(np.mean([f - x for x, f in pr])),
        "ref_rise": float(np.mean(ref_rise)), "div_rise": float(np.mean(div_rise)),
        "vo_move": float(np.interp(t1, t, run["vo"]) - np.interp(t0, t, run["vo"])),
    }


def charge(t, i, t0, t1):
    """Integral of I from T0 to T1, its ends interpolated: a window's end can fall inside a
    one-shot's pulse, where one step of 5 uA dropped is 0.3 fC."""
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return float(np.interp(t1, t, q) - np.interp(t0, t, q))


def win(t, v, x, half=0.3e-9):
    """T and V within HALF of X."""
    sel = (t >= x - half) & (t <= x + half)
    return t[sel], v[sel]


# ------------------------------------------------------------------ model
def model_run(corner, d, fit, blocks, caps, logic, terms, tm):
    vl = fit["vlock"]
    icp = blocks["icp"]
    t_ref50 = TD + 50e-12 + blocks["rx"]
    td = t_ref50 - 25e-12                            # 50 ps edges: 50 % at td + 25 ps
    x0, y0 = phase_ic(fit, t_ref50 + START_ERROR)
    c = fit["coef"]
    ps = lambda x: f"{x * 1e12:.1f}p"
    n = math.ceil((MODEL_LAST_CHECK - FIRST_CHECK) / (CHECK_CYCLES * TREF) - 1e-9)
    mt = {"t_rel": tm["t_rel"], "t_check0": tm["t_check0"],
          "t_check_last": tm["t_check0"] + n * CHECK_CYCLES * TREF}
    mt["t_max"] = mt["t_check_last"] + RESPONSE_TIME
    values = dict(
        tag=corner.tag, model=coedra.ROOT / "model", vdd=corner.vdd, vmid=corner.vdd / 2,
        step_ps=f"{STEP_PS:g}", td=f"{td:.6g}", td_step=f"{td + STEP_PS * 1e-12:.6g}",
        pw=f"{TREF / 2 - 50e-12:.6g}", tref=f"{TREF:g}", t_never="1",
        t_rel=f"{tm['t_rel']:.6g}", t_rel_end=f"{tm['t_rel'] + 50e-12:.6g}", vhold=f"{vl:.5f}",
        pfd_tck=ps(logic["pfd_tck"]), pfd_trst=ps(logic["pfd_trst"]), tpi=ps(logic["tpi"]),
        pfd_tskew=f"{-terms['detector'] * 1e12:.2f}p",
        ph_tff="150p", ph_tclr="100p", icp=f"{icp:.5g}", mis="0",
        ileak=f"{terms['pump'] * icp / TREF:.5g}",
        serr=f"{terms['fvc'] * icp / (blocks['ifvc'] * TREF):.5g}",
        ifvc=f"{blocks['ifvc']:.5g}", cs=f"{caps['c_vs']:.5g}", ch=f"{caps['c_vctrl']:.5g}",
        cf=f"{caps['c_cf']:.5g}", cc=f"{caps['c_cc']:.5g}", ron=f"{caps['ron']:.4g}",
        f0=f"{c[0]:.9g}", kv=f"{c[1]:.6g}", kv2=f"{c[2]:.6g}", v0=f"{fit['v0']:.6g}",
        k=DIV_K, duty=f"{fit['duty']:.4f}", tr=f"{fit['tr']:.4g}", x0=f"{x0:.9f}",
        y0=f"{y0:.9f}",
        checks=checks(corner, mt["t_check0"], mt["t_check_last"], mt["t_max"], "1p", MODEL_MAXSTEP))
    values.update({k: ps(logic[k]) for k in ("ph_ts", "ph_tpt", "ph_tgap1", "ph_tp1",
                                              "ph_tgap2", "ph_tp2")})
    text = settle.fill("step_model.sp", **values)
    osdi = [OSDI / f"{n}.osdi" for n in ("cp", "fvc", "dlf", "divosc")]
    return checked_run(text, d, "model", "model.dat", ["ref", "div"], mt, osdi, 3600)


def build_model():
    r = __import__("subprocess").run(["make", "-s", "-C", str(coedra.ROOT), "model"],
                                     capture_output=True, text=True)
    if r.returncode != 0:
        raise coedra.BenchError(f"make model failed:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    for n in ("cp", "fvc", "dlf", "divosc"):
        if not (OSDI / f"{n}.osdi").exists():
            raise coedra.BenchError(f"missing {OSDI / n}.osdi")


def write_offsets(path, div_t, off):
    with open(path, "w") as f:
        f.write("t_ns,offset_ps\n")
        for a, b in zip(div_t, off):
            f.write(f"{a * 1e9:.4f},{b * 1e12:.2f}\n")


def step_response(ref, div, tm):
    """Offsets before the step (the lock window) and the change of each divided edge's offset
    after the step from that mean."""
    fig = lockmeas.lock_figures(ref, div, tm["t_step"])
    d, off = lockmeas.window_offsets(ref, div, tm["t_step"], tm["t_stop"])
    return fig, d, off - fig["lock_offset_ps"] * 1e-12


# ------------------------------------------------------------------ bench
def run(corner):
    if corner.name not in OPERATING:
        raise coedra.BenchError(f"no operating point for corner {corner.name}")
    build_model()
    d = coedra.rundir(BENCH, corner)
    vdd = corner.vdd
    fig = coedra.figure
    faults = []

    # the pump code from Kv counted at vlo and vhi on the band, as the logic's calibration does
    code, _ = tuning.trim_code(corner, OPERATING[corner.name]["band"], 4 * M, bench=BENCH)

    # the filter (seconds), then the two fit runs and the pump and servo run side by side
    caps, wall_caps = timed(caps_run, corner, d)
    vg = OPERATING[corner.name]["vguess"]
    first = parallel([("fit_lo", fit_run, (corner, d, "fit_lo", vg - FIT_DV)),
                      ("fit_hi", fit_run, (corner, d, "fit_hi", vg + FIT_DV)),
                      ("blocks", blocks_run, (corner, d, code))])
    blocks, wall_blocks = first["blocks"]
    try:
        fit = analyse_fit(corner, [first["fit_lo"][0], first["fit_hi"][0]])
    except FitOutside as e:
        # one more pair about the line's own lock voltage
        vg = round(e.vlock, 3)
        fig("fit_recentred_v", vg, "{:.3f}")
        first.update(parallel([("fit_lo", fit_run, (corner, d, "fit_lo2", vg - FIT_DV)),
                               ("fit_hi", fit_run, (corner, d, "fit_hi2", vg + FIT_DV))]))
        fit = analyse_fit(corner, [first["fit_lo"][0], first["fit_hi"][0]])
    for name in ("fit_lo", "fit_hi"):
        fig(f"run_{name}_s", first[name][1], "{:.0f}")
        fig(f"run_{name}_ns", FIT_END * 1e9, "{:.0f}")
        fig(f"run_{name}_maxstep_ps", float(first[name][0]["maxstep"][:-1]), "{:g}")
    fig("run_blocks_s", wall_blocks, "{:.0f}")
    fig("run_blocks_ns", blocks["t_stop"] * 1e9, "{:.0f}")
    fig("run_caps_s", wall_caps, "{:.0f}")
    fig("fit_vlock_v", fit["vlock"], "{:.5f}")
    fig("fit_kv_mhz_per_v", fit["kv"] / 1e6)
    fig("fit_kv2_mhz_per_v2", fit["coef"][2] / 1e6)
    fig("fit_drift_khz_per_100ns", fit["drift_rate"] * 100e-9 / 1e3)
    for k, (v, f) in enumerate(fit["points"], 1):
        fig(f"fit_v{k}_v", v, "{:.4f}")
        fig(f"fit_f{k}_mhz", f / 1e6, "{:.6g}")
    fig("fit_duty", fit["duty"])
    fig("fit_edge_ps", fit["tr"] * 1e12)
    fig("fit_edge_in_ps", fit["tr_in"] * 1e12)
    fig("fit_buf_delay_ps", fit["t_buf"] * 1e12)
    fig("icp_ua", blocks["icp"] * 1e6)
    fig("pump_q0_fc", blocks["q0"] * 1e15)
    fig("pump_q_swing_fc", blocks["q_swing"] * 1e15)
    fig("ifvc_ua", blocks["ifvc"] * 1e6)
    fig("rx_delay_ps", blocks["rx"] * 1e12)
    fig("servo_vo_v", blocks["vo"])
    fig("servo_vsrv_v", blocks["vsrv"])
    fig("servo_move_mv", blocks["servo_move"] * 1e3)
    for k in ("c_vs", "c_vctrl", "c_cf", "c_cc"):
        fig(f"{k}_pf", caps[k] * 1e12)
    fig("ron_ohm", caps["ron"])
    if abs(blocks["servo_move"]) > SERVO_SETTLED:
        faults.append(f"the FVC servo had not settled in the blocks run: vo moved "
                      f"{blocks['servo_move'] * 1e3:.2f} mV in its last eight cycles")

    # settling run and variant
    tm = timing()
    tv = timing(variant=True)
    second = parallel([
        ("settle", settle_run, (corner, d, "settle", settle_deck(corner, fit, blocks, tm, MAXSTEP, code),
                                tm)),
        ("variant", settle_run, (corner, d, "variant",
                                 settle_deck(corner, fit, blocks, tv, MAXSTEP, code, variant=True),
                                 tv))])
    main, wall_main = second["settle"]
    var, wall_var = second["variant"]
    tm["t_step"], tm["t_stop"] = main["t_step"], main["t_stop"]
    check_step(main["t"], main["src"], TD + 50e-12, tm["t_step"], "settling run")
    fig("run_settle_s", wall_main, "{:.0f}")
    fig("run_settle_ns", tm["t_stop"] * 1e9, "{:.0f}")
    fig("run_variant_s", wall_var, "{:.0f}")
    fig("run_variant_ns", var["t_stop"] * 1e9, "{:.0f}")
    fig("step_time_ns", tm["t_step"] * 1e9, "{:.3f}")
    fig("settle_ns", (tm["t_step"] - tm["t_rel"]) * 1e9, "{:.0f}")
    fig("settle_checks", len(main["checks"]), "{:d}")
    fig("last_check_drift_ps", main["checks"][-1] * 1e12)

    ref, div = edges(main, vdd)
    _, off0 = lockmeas.window_offsets(ref, div, tm["t_rel"] - 4.5 * TREF, tm["t_rel"])
    if len(off0) < 3:
        raise coedra.BenchError("settling run: no divided edges before release")
    start = float(np.mean(off0))
    lock, _, resp = step_response(ref, div, tm)
    dd, off = lockmeas.window_offsets(ref, div, 0.0, tm["t_stop"])
    write_offsets(d / "offsets.csv", dd, off)
    icp0, icp1 = bias_start(main["t"], main["icp"], tm["t_rel"], "settling run")
    fig("lock_offset_ps", lock["lock_offset_ps"])
    fig("drift_ps", lock["drift_ps"])
    fig("spread_ps", lock["spread_ps"])
    fig("fdiv_mhz", lock["fdiv_mhz"], "{:.6g}")
    fig("locked", int(lockmeas.locked(lock)), "{:d}")
    fig("start_offset_ps", start * 1e12)
    fig("icp_ref_start_ua", icp0 * 1e6)
    fig("icp_ref_release_ua", icp1 * 1e6)
    fig("vctrl_lock_v", settle.mean_between(main["t"], main["vctrl"], tm["t_step"] - 200e-9,
                                            tm["t_step"]), "{:.5f}")
    if abs(start) < 0.5e-9:
        faults.append(f"start offset {start * 1e12:.0f} ps: at least 500 ps needed")

    # variant: trim stepped during the hold, servo free, released with no phase error
    v_ref, v_div = edges(var, vdd)
    _, v_off = lockmeas.window_offsets(v_ref, v_div, tv["t_rel"], tv["t_rel"] + 100e-9)
    _, v_off0 = lockmeas.window_offsets(v_ref, v_div, tv["t_rel"] - 4.5 * TREF, tv["t_rel"])
    if len(v_off) < 10 or len(v_off0) < 3:
        raise coedra.BenchError(f"variant: {len(v_off)} divided edges in the 100 ns after release")
    fig("trim_release_offset_ps", float(np.mean(v_off)) * 1e12)
    fig("variant_start_offset_ps", float(np.mean(v_off0)) * 1e12)

    # the model, with the delays of this run's locked cycles, started the same way and stepped
    # once it has settled by the same checks
    logic = fit_logic(main, vdd, tm["t_step"] - 200e-9, tm["t_step"])
    for k, v in logic.items():
        fig(f"model_{k}_ps", v * 1e12)
    # the lock offset's terms over the same cycles, each carried by the model but the rest
    terms = offset_terms(main, vdd, tm["t_step"] - 200e-9, tm["t_step"], blocks)
    for k in ("detector", "pump", "fvc", "rest"):
        fig(f"term_{k}_ps", terms[k] * 1e12)
    fig("terms_carried_ps", (terms["detector"] + terms["pump"] + terms["fvc"]) * 1e12)
    fig("lock_width_diff_ps", terms["dw"] * 1e12)
    fig("lock_q_cp_fc", terms["q_cp"] * 1e15)
    fig("lock_q_fvc_fc", terms["q_fvc"] * 1e15)
    fig("lock_tpi_main_ps", terms["tpi_main"] * 1e12)
    fig("lock_tpi_replica_ps", terms["tpi_replica"] * 1e12)
    fig("lock_vo_move_mv", terms["vo_move"] * 1e3)
    fig("lock_ref_rise_ps", terms["ref_rise"] * 1e12)
    fig("lock_div_rise_ps", terms["div_rise"] * 1e12)
    model, wall_model = timed(model_run, corner, d, fit, blocks, caps, logic, terms, tm)
    mt = {"t_rel": tm["t_rel"], "t_step": model["t_step"], "t_stop": model["t_stop"]}
    check_step(model["t"], model["ref"], TD + 50e-12 + blocks["rx"], mt["t_step"], "model run")
    fig("run_model_s", wall_model, "{:.0f}")
    fig("run_model_ns", mt["t_stop"] * 1e9, "{:.0f}")
    fig("model_step_time_ns", mt["t_step"] * 1e9, "{:.3f}")
    fig("model_settle_checks", len(model["checks"]), "{:d}")
    m_ref = lockmeas.rising_edges(model["t"], model["ref"], vdd / 2)
    m_div = lockmeas.rising_edges(model["t"], model["div"], vdd / 2)
    m_lock, _, m_resp = step_response(m_ref, m_div, mt)
    md, moff = lockmeas.window_offsets(m_ref, m_div, 0.0, mt["t_stop"])
    write_offsets(d / "model_offsets.csv", md, moff)
    n = min(len(resp), len(m_resp))
    if n < 20:
        raise coedra.BenchError(f"only {n} divided edges after the step to compare")
    err = np.abs(m_resp[:n] - resp[:n])
    fig("error_pct", float(np.max(err)) / (STEP_PS * 1e-12) * 100)
    fig("error_edge", int(np.argmax(err)) + 1, "{:d}")
    fig("model_lock_offset_ps", m_lock["lock_offset_ps"])
    fig("model_drift_ps", m_lock["drift_ps"])
    _, m_off0 = lockmeas.window_offsets(m_ref, m_div, tm["t_rel"] - 4.5 * TREF, tm["t_rel"])
    fig("model_start_offset_ps", float(np.mean(m_off0)) * 1e12)

    if faults:
        raise coedra.BenchError("; ".join(faults))


if __name__ == "__main__":
    coedra.main(BENCH, run)
