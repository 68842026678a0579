#!/usr/bin/env python3
"""dlf_phase bench: the filter's phases from the real detector at one corner."""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
from lockmeas import rising_edges  # noqa: E402

HERE = Path(__file__).resolve().parent
STDCELL = coedra.STDCELLS
T = 8e-9
TD0 = 4e-9          # first guess of the reference's first edge
RAMP = 125e-12      # 0-100 %, 100 ps 10-90 %
MAXSTEP = 10e-12
REL = 0.5           # run and preset released half a cycle after ref's first edge
FIND = 2            # ref's cycle of the first pass at which div's edge is taken
# div offset of each cycle from the release (div later is positive); the first cycle of each new
# offset is not measured
PLAN_PS = [0, 0, 50, 50, -50, -50, 1000, 1000, -1000, -1000]
MEASURED = [k for k in range(1, len(PLAN_PS)) if PLAN_PS[k] == PLAN_PS[k - 1]]
# where each signal's edges are looked for, from ref's edge: up/dn may start 1 ns early;
# pt starts after the detector's reset; p1 and p2 start at least 1 ns after ref
WIN = {"up": -1.5e-9, "dn": -1.5e-9, "pt": 0.3e-9, "p1": 1.0e-9, "p2": 1.0e-9}
SIGS = ("up", "dn", "pt", "p1", "p2")
COLS = ("ref_in", "ref", "div") + SIGS


def ref_pwl(c, mids):
    """PWL points of a 0/vdd square with ramps centred on MIDS, high for half a period."""
    pts = [(0.0, 0.0)]
    for t in mids:
        for a, v in ((t - RAMP / 2, 0.0), (t + RAMP / 2, c.vdd),
                     (t + T / 2 - RAMP / 2, c.vdd), (t + T / 2 + RAMP / 2, 0.0)):
            pts.append((a, v))
    return " ".join(f"{a:.6g} {v:g}" for a, v in pts)


def sim(c, mids, t_stop, sub, start=""):
    t_rel = mids[0] + REL * T
    f = dict(tag=c.tag, header=c.header_text, cells=coedra.cells(
        ["ref_rx", "tspc_dff", "pfd_drv", "tspc_div23", "cml2cmos", "bias_gen", "cp", "dlf_phase",
         "dlf"]), stdcells=STDCELL, root=coedra.ROOT, vdd=f"{c.vdd:g}", vcc=f"{c.vcc:g}",
        vcm=f"{c.vcc - 0.17:g}", ref_pwl=ref_pwl(c, mids), t_rel=f"{t_rel:.6g}",
        t_rel_end=f"{t_rel + 50e-12:.6g}", t_stop=f"{t_stop:.6g}", start=start)
    deck = (HERE / "dlf_phase.sp").read_text()
    text = deck.format(maxstep=f"{MAXSTEP:g}", **f)
    finer = deck.format(maxstep=f"{0.8 * MAXSTEP:g}", **f)
    d = coedra.rundir("dlf_phase", c, sub)
    log = coedra.ngspice(text, d, "dlf_phase",
                         fallbacks=(finer, finer.replace("method=trap", "method=gear")))
    data = coedra.read_wrdata(d / "phases.dat")
    t = data[:, 0]
    coedra.reached(t, t_stop, f"dlf_phase {sub or 'main'}")
    return t, {n: data[:, k + 1] for k, n in enumerate(COLS)}, log


def edges(t, v, level):
    return rising_edges(t, v, level), rising_edges(t, -v, -level)


def after(x, t0):
    k = np.searchsorted(x, t0)
    if k >= len(x):
        raise coedra.BenchError(f"no edge after {t0 * 1e9:.3f} ns")
    return x[k]


def run(c):
    vh = c.vdd / 2
    # first pass: div's edges and the reference's delay from source to ref, at the detector's pins
    # div's period is T: an edge within half a cycle of ref's at FIND
    mids0 = [TD0 + k * T for k in range(FIND + 1)]
    t, w, log = sim(c, mids0, mids0[FIND] + T / 2 + 0.5e-9, "find")
    div_r = rising_edges(t, w["div"], vh)
    ref_r = rising_edges(t, w["ref"], vh)
    d_src = after(ref_r, mids0[FIND] - 1e-9) - mids0[FIND]
    t_div = after(div_r, mids0[FIND] - T / 2)
    # ref's edge at the pin one offset before div's, every cycle; div's period is exactly T.
    # One held cycle, then the plan, then one more cycle for the last one's next pt.
    n0 = int(np.floor((t_div - 2e-9 - d_src) / T))
    first = t_div - n0 * T
    plan = PLAN_PS + PLAN_PS[-1:]
    t_ref = [first + (k + 1) * T - plan[k] * 1e-12 for k in range(len(plan))]
    mids = [first - d_src] + [x - d_src for x in t_ref]
    t_stop = t_ref[-1] + 2e-9
    t, w, _ = sim(c, mids, t_stop, None, coedra.start_nodeset(log, "dlf_phase find"))
    e = {n: edges(t, w[n], vh) for n in ("ref",) + SIGS}
    # overlap on the waveforms, over the measured span
    span = (t >= t_ref[MEASURED[0]] - 1.5e-9) & (t <= t_ref[MEASURED[-1]] + T - 0.5e-9)
    ovu = np.minimum(w["pt"], np.maximum(w["up"], w["dn"]))[span].max()
    ovp = np.maximum.reduce([np.minimum(w["pt"], w["p1"]), np.minimum(w["p1"], w["p2"]),
                             np.minimum(w["pt"], w["p2"])])[span].max()
    order, updn = ovp < vh, ovu < vh
    rows, gaps, z = [], [], None
    for k in MEASURED:
        off = PLAN_PS[k]
        r = after(e["ref"][0], t_ref[k] - 0.2e-9)
        if abs(r - t_ref[k]) > 5e-12:
            raise coedra.BenchError(f"cycle {k}: ref at {r * 1e9:.4f} ns, planned {t_ref[k] * 1e9:.4f}")
        x = {}
        for s in SIGS:
            rise = after(e[s][0], r + WIN[s])
            fall = after(e[s][1], rise)
            if not fall - rise < T / 2:
                raise coedra.BenchError(f"{s} at offset {off} ps, cycle {k}: no whole pulse found")
            x[s] = (rise - r, fall - r)
        nxt_pt = after(e["pt"][0], t_ref[k + 1] + WIN["pt"]) - r
        rows.append([c.tag, off, k, f"{r * 1e9:.4f}"] +
                    [f"{v * 1e9:.4f}" for s in SIGS for v in x[s]])
        reset_end = max(x["up"][1], x["dn"][1])
        pt, p1, p2 = x["pt"], x["p1"], x["p2"]
        if reset_end >= pt[0]:
            updn = False
        g = [p1[0] - pt[1], p2[0] - p1[1], nxt_pt - p2[1]]
        gaps += g
        if min(g) <= 0:
            order = False
        if abs(off) <= 50 and p2[1] >= T:
            order = False
        if off == 0 and z is None:
            z = dict(pt=pt, p1=p1, p2=p2, guard=pt[0] - reset_end)
    with open(coedra.rundir("dlf_phase", c) / "phases.csv", "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["corner", "div_offset_ps", "cycle", "ref_abs_ns"] +
                    [f"{s}_{x}_ns" for s in SIGS for x in ("rise", "fall")])
        wr.writerows(rows)
    for s in ("pt", "p1", "p2"):
        coedra.figure(f"{s}_start_ns", z[s][0] * 1e9, "{:.3f}")
        coedra.figure(f"{s}_end_ns", z[s][1] * 1e9, "{:.3f}")
    coedra.figure("guard_ps", z["guard"] * 1e12, "{:.0f}")
    coedra.figure("min_gap_ps", min(gaps) * 1e12, "{:.0f}")
    coedra.figure("order_ok", 1 if order else 0, "{:d}")
    coedra.figure("overlap_updn_ok", 1 if updn else 0, "{:d}")


if __name__ == "__main__":
    coedra.main("dlf_phase", run)
