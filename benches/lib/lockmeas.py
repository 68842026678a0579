"""Edge offsets and lock figures of a loop run, shared by the lock benches."""
import numpy as np

FREF = 125e6
TREF = 1 / FREF


class MeasureError(ValueError):
    pass


def rising_edges(t, v, level):
    """Times at which V crosses LEVEL upwards, by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("rising_edges: time and value must be equal-length vectors")
    if np.any(np.diff(t) < 0):
        raise MeasureError("rising_edges: time is not monotonic")
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_offsets(ref_edges, div_edges):
    """For each divided edge, its offset from the nearest reference edge (div minus ref)."""
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        return np.array([])
    k = np.searchsorted(ref_edges, div_edges)
    lo = np.clip(k - 1, 0, len(ref_edges) - 1)
    hi = np.clip(k, 0, len(ref_edges) - 1)
    d_lo = div_edges - ref_edges[lo]
    d_hi = div_edges - ref_edges[hi]
    return np.where(np.abs(d_lo) <= np.abs(d_hi), d_lo, d_hi)


def window_offsets(ref_edges, div_edges, t0, t1):
    """(divided edge times, offsets) for divided edges in [t0, t1) that have a reference edge
    within half a period on either side."""
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    if len(ref_edges) == 0:
        return div_edges[:0], div_edges[:0]
    d = div_edges[(div_edges >= t0) & (div_edges < t1)
                  & (div_edges >= ref_edges[0] - TREF / 2) & (div_edges <= ref_edges[-1] + TREF / 2)]
    return d, pair_offsets(ref_edges, d)


def lock_figures(ref_edges, div_edges, t_end, window=200e-9):
    """Lock figures over the WINDOW before T_END, in ps and MHz:
    lock_offset_ps  mean offset over the whole window
    drift_ps        mean over its second half less mean over its first half
    spread_ps       peak-to-peak of the offsets in the window
    fdiv_mhz        divided frequency over the window
    Fails when either half holds fewer than three divided edges."""
    half = window / 2
    d1, o1 = window_offsets(ref_edges, div_edges, t_end - window, t_end - half)
    d2, o2 = window_offsets(ref_edges, div_edges, t_end - half, t_end)
    if len(o1) < 3 or len(o2) < 3:
        raise MeasureError(f"lock window ending {t_end * 1e9:.1f} ns: {len(o1)} and {len(o2)} "
                           "divided edges in its halves, need 3 each")
    d = np.concatenate([d1, d2])
    o = np.concatenate([o1, o2])
    return {
        "lock_offset_ps": float(np.mean(o)) * 1e12,
        "drift_ps": (float(np.mean(o2)) - float(np.mean(o1))) * 1e12,
        "spread_ps": float(np.ptp(o)) * 1e12,
        "fdiv_mhz": (len(d) - 1) / (d[-1] - d[0]) / 1e6,
    }


def locked(fig, offset_limit_ps=100.0, drift_limit_ps=10.0):
    """Locked: mean offset and drift inside the rows' limits, divided clock at 125 MHz within 0.1%."""
    return (abs(fig["lock_offset_ps"]) <= offset_limit_ps and abs(fig["drift_ps"]) <= drift_limit_ps
            and abs(fig["fdiv_mhz"] * 1e6 / FREF - 1) <= 1e-3)


def cycles_between(div_edges, fast_edges):
    """Number of FAST edges in each interval between consecutive divided edges."""
    div_edges = np.asarray(div_edges, float)
    fast_edges = np.asarray(fast_edges, float)
    if len(div_edges) < 2:
        raise MeasureError("cycles_between: fewer than two divided edges")
    k = np.searchsorted(fast_edges, div_edges)
    return np.diff(k)
