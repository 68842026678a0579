#!/usr/bin/env python3
"""Coedra bench divider: the feedback divider chain driven by the ring at its fastest band."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C  # noqa: E402
import tuning  # noqa: E402

BENCH = "divider"
DECK = C.ROOT / "benches" / "divider.sp"
CELLS = ["bias_gen", "vco_ctl", "vco_ring", "outbuf", "cml_div2", "cml2cmos", "tspc_div23"]
TEMPS = [-40.0, 105.0]      # both ends: the ring is fastest at one of them
MS = [7, 6, 5, 4]
SETTLE = 3e-9               # ring start from the kick, the chain's first divided cycle
COUNT = 3                   # divided periods counted at each M
STEPS = 25                  # steps a ring period: edges are counted here, not timed
WRITE = 100e-12             # M register edges


def rises(t, x):
    return tuning.rising(t, x)


def stage_ok(xr, yr, ratio):
    """Exactly RATIO input rising edges in every interval between output rising edges."""
    if len(yr) < 4 or len(xr) < 2:
        return 0
    # A stage whose delay is close to a whole input period puts its edges within a picosecond of
    # an input edge, where the count would follow the solver's step. The intervals are therefore
    # taken half an input period away from the input edges, at the stage's median delay.
    period = float(np.median(np.diff(xr)))
    k = np.searchsorted(xr, yr, side="right") - 1
    ok = k >= 0
    lag = float(np.median((yr[ok] - xr[k[ok]]) % period)) if ok.any() else 0.0
    bounds = yr - lag + 0.5 * period
    n = [np.count_nonzero((xr > a) & (xr <= b)) for a, b in zip(bounds[:-1], bounds[1:])]
    return int(all(c == ratio for c in n))


def duty(t, x):
    """High time over period of x (zero-centred) over whole periods between its rising edges."""
    r = rises(t, x)
    if len(r) < 3:
        return 0.0
    m = (t >= r[0]) & (t <= r[-1])
    tt, hi = t[m], (x[m] > 0).astype(float)
    return 100 * np.trapezoid(hi, tt) / (tt[-1] - tt[0])


def schedule(f):
    """(M, write, window start, window end) for a ring at F Hz. A cycle that begins within one clk
    period after the write may still take old bits, and one in progress takes old or new bits
    (at most 4 + 2 m1 + m0 clk periods of either M), so each window opens one clk period after the
    write and holds that cycle and COUNT of the new M, with half a clk period for the ring's
    frequency in the chain (about 0.3 % below its frequency alone)."""
    clk = 4 / f
    out = []
    t, last = 0.0, None
    for m in MS:
        if last is None:
            a = SETTLE
            b = a + (COUNT + 1) * m * clk
        else:
            bits = (last - 4) | (m - 4)
            a = t + WRITE + clk
            b = a + (4 + 2 * (bits >> 1) + (bits & 1) + COUNT * m + 0.5) * clk
        out.append((m, t, a, b))
        t, last = b, m
    return out


def pwl(segs, bit, vdd):
    """PWL text of one M pin (BIT of M - 4) through the schedule."""
    pts, last = [], None
    for m, t, _, _ in segs:
        lv = vdd if ((m - 4) >> bit) & 1 else 0.0
        if last is None:
            pts.append(f"0 {lv:g}")
        elif lv != last:
            pts.append(f"{t:.6g} {last:g} {t + WRITE:.6g} {lv:g}")
        last = lv
    return " ".join(pts)


def start(fields, d, name):
    """.ic lines of divm's nodes at the operating point found with a 10 Mohm shunt."""
    log = C.ngspice(DECK.read_text().format(op_only=1, start="", rshunt="1e7", **fields), d,
                    f"{name}_op")
    p = d / f"{name}.op"
    if not p.exists():
        raise C.BenchError(f"{name}: no operating point written\n{C.tail(log)}")
    out = []
    for line in p.read_text().splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not m:
            raise C.BenchError(f"{name}: unparsed line in the operating point: {line!r}")
        node, v = m.group(1).lower(), float(m.group(2))
        # divm's nodes, without device-internal nodes or branch currents
        if not node.startswith("xdivm.") or "#" in node:
            continue
        if not np.isfinite(v):
            raise C.BenchError(f"{name}: {node} = {v} at the operating point")
        out.append(f".ic v({node})={v:.6g}")
    if len(out) < 20:
        raise C.BenchError(f"{name}: {len(out)} nodes in the operating point")
    return "\n".join(out)


def chain(c, temp, f, slack=1.0):
    """One run of the chain at TEMP with the ring near F Hz: its figures."""
    segs = schedule(f / slack)
    tstop = segs[-1][3] + 4 * slack / f          # the last window's edges and clk's after them
    step = 1 / (STEPS * f * slack)
    cells = C.cells(CELLS)
    vces = [x for x in tuning.vce_list(cells, True) if x[0].startswith(("xd1.", "xd2."))]
    meas = [f"  let x_{k} = {e}\n  meas tran vce_{k} max x_{k}" for k, (_, e) in enumerate(vces)]
    name = f"chain_t{temp:g}"
    fields = dict(
        tag=f"{c.name}_t{temp:g}", header=tuning.header_at(c, temp), cells=cells,
        stdcells=C.STDCELLS, levels=C.levels(["divm"]), vdd=f"{c.vdd:g}", vcc=f"{c.vcc:g}",
        m1=pwl(segs, 1, c.vdd), m0=pwl(segs, 0, c.vdd), kick=tuning.KICK, step=f"{step:.4g}",
        tstop=f"{tstop:.6g}", measures="\n".join(meas), name=name)
    d = C.rundir(BENCH, c, name)
    text = DECK.read_text().format(op_only=0, start=start(fields, d, name),
                                   rshunt="1e8", **fields)
    try:
        log = C.ngspice(text, d, name)
    except C.BenchError:
        stop = re.search(r"timestep too small", (d / f"{name}.log").read_text(), re.I)
        if stop and slack < 1.5:
            return chain(c, temp, f, slack * 1.6)
        raise
    vmax = max(C.meas(log, f"vce_{k}") for k in range(len(vces)))
    p = d / f"{name}.dat"
    if not p.exists():
        raise C.BenchError(f"no waveform file {p}")
    w = C.read_wrdata(p)
    p.unlink()
    C.reached(w[:, 0], tstop, name)
    t = w[:, 0]
    keep = t >= SETTLE
    t = t[keep]
    vin, va, vb, ck, dv = (w[keep, k] for k in range(1, 6))
    half = c.vdd / 2
    r_in, r_a, r_b = rises(t, vin), rises(t, va), rises(t, vb)
    r_ck, r_div = rises(t, ck - half), rises(t, dv - half)
    fig = {"fring_ghz": (len(r_in) - 1) / (r_in[-1] - r_in[0]) / 1e9 if len(r_in) > 2 else 0.0,
           "div2a": stage_ok(r_in, r_a, 2), "div2b": stage_ok(r_a, r_b, 2),
           "c2c": stage_ok(r_b, r_ck, 1), "duty": duty(t, ck - half), "vce": vmax}
    for m, _, a, b in segs:
        yr = r_div[(r_div >= a) & (r_div <= b)]
        fig[f"divm{m}"] = stage_ok(r_ck, yr, m)
    return fig


def run(c):
    sim = tuning.Sim(c, BENCH)
    worst = {}
    duties = []
    vmax = 0.0
    for temp in TEMPS:
        sfx = f"_t{temp:g}".replace("-", "m")
        f = sim.point(temp, 31, 1.0, 6.0, f"fmax{sfx}", slack=1.3)
        C.figure(f"fmax_ghz{sfx}", f, "{:.4g}")
        fig = chain(c, temp, f * 1e9)
        C.figure(f"fring_ghz{sfx}", fig["fring_ghz"], "{:.4g}")
        for k in ["div2a", "div2b", "c2c"] + [f"divm{m}" for m in sorted(MS)]:
            C.figure(f"{k}_ok{sfx}", fig[k], "{:d}")
            worst[k] = min(worst.get(k, 1), fig[k])
        C.figure(f"duty_pct{sfx}", fig["duty"], "{:.2f}")
        duties.append(fig["duty"])
        vmax = max(vmax, fig["vce"])
    for k, v in worst.items():
        C.figure(f"{k}_ok", v, "{:d}")
    C.figure("duty_pct", max(duties, key=lambda v: abs(v - 50)), "{:.2f}")
    C.figure("vce_max_v", vmax, "{:.3f}")


if __name__ == "__main__":
    C.main(BENCH, run)
