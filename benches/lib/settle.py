"""Deck filling, data reading and fits for the step bench."""
import re
from pathlib import Path

import numpy as np

import coedra

_FIELD = re.compile(r"\{(\w+)\}")


def fill(template, **values):
    """Text of the deck benches/TEMPLATE with every {name} replaced; a name not given fails."""
    path = coedra.ROOT / "benches" / template
    text = path.read_text()
    missing = sorted({m for m in _FIELD.findall(text) if m not in values})
    if missing:
        raise coedra.BenchError(f"{template}: no value for {', '.join(missing)}")
    return _FIELD.sub(lambda m: str(values[m.group(1)]), text)


def pwl(points):
    """PWL argument text from (time, value) pairs."""
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def step_pwl(t_edges, levels, edge=50e-12):
    """PWL points of a staircase: LEVELS[0] from 0, LEVELS[k] from T_EDGES[k-1] on."""
    pts = [(0.0, levels[0])]
    for t, a, b in zip(t_edges, levels, levels[1:]):
        pts += [(t, a), (t + edge, b)]
    return pts


def polyfit_frequency(points, degree):
    """Least-squares polynomial f(v) = sum c_k (v - v0)^k through (v, f) points, about their
    mean v0; returns (v0, [c0, c1, ...]) and the largest residual."""
    v = np.array([p[0] for p in points], float)
    f = np.array([p[1] for p in points], float)
    if len(v) <= degree:
        raise coedra.BenchError(f"{len(v)} points for a degree-{degree} fit")
    v0 = float(np.mean(v))
    c = np.polyfit(v - v0, f, degree)[::-1]
    res = f - np.polyval(c[::-1], v - v0)
    return v0, [float(x) for x in c], float(np.max(np.abs(res)))


def mean_between(t, v, t0, t1):
    """Time average of V over [T0, T1] (trapezoidal, on the simulator's own points)."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise coedra.BenchError(f"no samples between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    ts, vs = t[sel], v[sel]
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))


def read(path, ncol, t_stop, name):
    """wrdata columns (time, then NCOL values) of a run that must reach T_STOP."""
    p = Path(path)
    if not p.exists():
        raise coedra.BenchError(f"{name}: no data file {p}")
    d = coedra.read_wrdata(p)
    if d.shape[1] < 1 + ncol:
        raise coedra.BenchError(f"{name}: {d.shape[1]} columns in {p}, need {1 + ncol}")
    coedra.reached(d[:, 0], t_stop, name)
    return d


def printed(log, name):
    """Every value printed as 'NAME = value' in an ngspice log, in order."""
    num = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    return [float(x) for x in re.findall(rf"^\s*{re.escape(name)}\s*=\s*{num}", log, re.M | re.I)]


def filter_caps(corner, d, vhold):
    """The filter's capacitances and its largest switch resistance, from the AC deck step_caps.sp
    with the holding node at VHOLD."""
    text = fill("step_caps.sp", tag=corner.tag, header=corner.header_text,
                cells=coedra.cells(["dlf"]), vdd=corner.vdd, vhold=f"{vhold:.4f}", freq="10meg")
    log = coedra.ngspice(text, d / "caps", "caps", timeout_s=600)
    out = {k: coedra.meas(log, k) for k in ("c_vs", "c_vctrl", "c_cf", "c_cc")}
    out["ron"] = max(1 / coedra.meas(log, k) for k in ("g_pt", "g_p1", "g_p2"))
    return out
