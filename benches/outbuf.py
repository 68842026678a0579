#!/usr/bin/env python3
"""Bench outbuf: the HBT CML output buffer at one corner, at 3.5 GHz into 150 fF a side.

Input: an ideal differential CML sine at 3.5 GHz, high at vcc less 20 mV, 300 mV peak to peak a
side (the ring's smallest swing); ibias is an ideal 100 uA from vcc (until bias_gen exists). Each of
clk_p and clk_n carries 150 fF to ground. The last six of twelve cycles are measured.

Prints:
  swing_mv    the smaller of the two sides' high-minus-low swing
  rise_ps     the slower 20-80 % rising edge of the two sides (mean over the window)
  fall_ps     the slower 80-20 % falling edge of the two sides
  power_mw    vcc power of the buffer with its 100 uA bias
  vce_max_v   the largest collector-emitter voltage of any npn in the buffer over the run
A failed simulation or a missing measure exits non-zero.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C

F = 3.5e9
CYCLES = 12
WINDOW = 6
STEP = 1e-12          # 286 steps a cycle: the edges are about 35 ps


def deck(c, cells):
    hi = c.vcc - 0.02
    tstop = CYCLES / F
    t0 = (CYCLES - WINDOW) / F
    vces = npn_vce(cells, "outbuf", "x1", ["inp", "inn", "cp", "cn", "ib", "vcc", "0"])
    ctl = []
    for n, e in vces:
        ctl += [f"let x_{n.lower()} = {e}", f"meas tran vce_{n.lower()} max x_{n.lower()} from=0 to={tstop:.4g}"]
    return vces, "\n".join([
        f"* outbuf, {c.tag}, 3.5 GHz into 150 fF a side",
        c.header_text,
        cells,
        "Vcc vcc 0 {vcc}",
        "Ib vcc ib 100u",
        f"Vp inp 0 SIN({hi - 0.15:.4f} 0.15 {F:g} 0 0 0)",
        f"Vn inn 0 SIN({hi - 0.15:.4f} 0.15 {F:g} 0 0 180)",
        "X1 inp inn cp cn ib vcc 0 outbuf",
        "Cp cp 0 150f",
        "Cn cn 0 150f",
        ".options method=trap reltol=1e-3",
        f".tran {STEP:g} {tstop:.4g} 0 {STEP:g}",
        ".control",
        "run",
        f"meas tran icc avg i(vcc) from={t0:.4g} to={tstop:.4g}",
        *ctl,
        "wrdata outbuf.txt v(cp) v(cn)",
        ".endc",
        ".end", ""])


npn_vce = C.npn_vce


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
    cells = C.cells(["outbuf"])
    vces, text = deck(c, cells)
    d = C.rundir("outbuf", c)
    log = C.ngspice(text, d, "outbuf")
    icc = C.meas(log, "icc")
    vmax = max(C.meas(log, f"vce_{n.lower()}") for n, _ in vces)
    p = d / "outbuf.txt"
    if not p.exists():
        raise C.BenchError("no waveform file")
    w = C.read_wrdata(p)
    t = w[:, 0]
    if t[-1] < 0.99 * CYCLES / F:
        raise C.BenchError(f"transient stopped at {t[-1]:.3g} s")
    m = t >= (CYCLES - WINDOW) / F
    sp = edges(t[m], w[m, 1])
    sn = edges(t[m], w[m, 3])
    C.figure("swing_mv", 1e3 * min(sp[0], sn[0]), "{:.1f}")
    C.figure("rise_ps", 1e12 * max(sp[1], sn[1]), "{:.1f}")
    C.figure("fall_ps", 1e12 * max(sp[2], sn[2]), "{:.1f}")
    C.figure("power_mw", -icc * c.vcc * 1e3, "{:.3f}")
    C.figure("vce_max_v", vmax, "{:.3f}")


if __name__ == "__main__":
    C.main("outbuf", run)
