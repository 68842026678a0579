#!/usr/bin/env python3
"""Coedra bench outbuf: the output buffer driven by the ring at 3.5 GHz, into 150 fF a side."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C  # noqa: E402
import loop  # noqa: E402

F = 3.5e9
WINDOW = 6            # output edges at least, each side
TRIES = 4             # secant steps on vctrl
TOL = 2e-3            # ring frequency against F


def crossings(t, x, level, rising):
    y = (x - level) if rising else (level - x)
    i = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def edges(t, x):
    """Swing, and mean 20-80 % rise and 80-20 % fall times of one side."""
    hi, lo = x.max(), x.min()
    sw = hi - lo
    v20, v80 = lo + 0.2 * sw, lo + 0.8 * sw
    out = []
    for rising in (True, False):
        a = crossings(t, x, v20 if rising else v80, rising)
        b = crossings(t, x, v80 if rising else v20, rising)
        d = [bb[0] - aa for aa in a for bb in [b[b > aa]] if len(bb)]
        d = [v for v in d if v < 0.5 / F]
        if len(d) < WINDOW - 2:
            raise C.BenchError(f"only {len(d)} {'rising' if rising else 'falling'} edges measured")
        out.append(float(np.mean(d)))
    return sw, out[0], out[1]


def run(c):
    import tuning
    # the band on which the whole-loop bench locks at this corner, its control found here
    band = loop.START[c.name]["band"]
    sim = tuning.Sim(c, "outbuf")
    v0 = loop.START[c.name]["vctrl"]
    pts = [(v0, sim.point(c.temp, band, v0 / c.vdd, F / 1e9, "find"))]
    v1 = v0 - 0.1 if pts[0][1] > F / 1e9 else v0 + 0.1
    pts.append((v1, sim.point(c.temp, band, v1 / c.vdd, F / 1e9, "find")))
    for _ in range(TRIES):
        (va, fa), (vb, fb) = pts[-2], pts[-1]
        if abs(fb * 1e9 / F - 1) <= TOL:
            break
        v = min(max(vb + (F / 1e9 - fb) * (vb - va) / (fb - fa), 0.0), c.vdd)
        pts.append((v, sim.point(c.temp, band, v / c.vdd, F / 1e9, "find")))
    vctrl, fv = pts[-1]
    if abs(fv * 1e9 / F - 1) > TOL:
        raise C.BenchError(f"band {band} does not reach {F / 1e9:g} GHz within 0..vdd "
                           f"(last {fv:.4f} GHz at {vctrl:.4f} V)")
    sides, f, v, ibuf = tuning.clock(c, band, vctrl, vce_of="xbuf.", bench="outbuf")
    C.figure("band", band, "{:d}")
    C.figure("vctrl_v", vctrl, "{:.4f}")
    C.figure("f_ghz", f, "{:.4f}")
    for side, (sw, rise, fall) in zip(("p", "n"), sides):
        C.figure(f"swing_{side}_mv", 1e3 * sw, "{:.1f}")
        C.figure(f"rise_{side}_ps", 1e12 * rise, "{:.1f}")
        C.figure(f"fall_{side}_ps", 1e12 * fall, "{:.1f}")
    C.figure("swing_mv", 1e3 * min(s[0] for s in sides), "{:.1f}")
    C.figure("rise_ps", 1e12 * max(s[1] for s in sides), "{:.1f}")
    C.figure("fall_ps", 1e12 * max(s[2] for s in sides), "{:.1f}")
    C.figure("power_mw", ibuf * c.vcc * 1e3, "{:.3f}")
    C.figure("vce_max_v", v[0], "{:.3f}")
    print(f"outbuf: vce_max_v at {v[1]}", file=sys.stderr)


if __name__ == "__main__":
    C.main("outbuf", run)
