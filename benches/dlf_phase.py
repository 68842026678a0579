#!/usr/bin/env python3
"""dlf_phase bench: the filter's phases from the transistor pfd and dlf_phase at one corner.

One deck: an ideal 125 MHz ref and, for each offset of div (0, +/-50 ps, +/-1 ns; div later is
positive), a transistor pfd (20 fF on each output) driving a dlf_phase whose outputs carry 50 fF
each (the dlf's switch gates). Edges are taken at vdd/2 in reference cycles 2 and 3, relative to
ref's rising edge at vdd/2.

Figures (zero offset, cycle 2): pt_start_ns, pt_end_ns, p1_start_ns, p1_end_ns, p2_start_ns,
p2_end_ns, guard_ps (detector reset end to pt start). Over every offset and both cycles:
min_gap_ps (pt to p1, p1 to p2, p2 to the next pt), order_ok (reset end < pt < p1 < p2, each
starting after the last ends, p2 ending before the next pt and, within 50 ps of lock, before the
next ref edge), overlap_updn_ok (pt and up-or-dn never both above vdd/2, checked on the waveforms).
Writes phases.csv in the run folder: every edge, for the model's XSPICE dlf_phase (DR-9).
"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402

STDCELL = f"{coedra.PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
T = 8e-9
T0 = 3e-9          # first ref edge; every div edge comes after en rises at 1 ns
EDGE = 50e-12
CYCLES = (2, 3)
OFFSETS_PS = [0, 50, -50, 1000, -1000]
# where each signal's edges are looked for, from ref's edge: up/dn may start 1 ns early;
# pt starts after the detector's reset; p1 and p2 start at least 1.5 ns after ref
WIN = {"up": -1.5e-9, "dn": -1.5e-9, "pt": 0.3e-9, "p1": 1.0e-9, "p2": 1.0e-9}
SIGS = ("up", "dn", "pt", "p1", "p2")


def tag(off):
    return ("p" if off > 0 else "m" if off < 0 else "z") + str(abs(off))


def tref(k):
    return T0 + (k - 1) * T + EDGE / 2


def deck(c):
    L = [f"* dlf_phase bench at {c.tag}", c.header_text,
         coedra.cells(["tspc_dff", "pfd_drv", "dlf_phase"]),
         f".include {STDCELL}", coedra.levels(["pfd"]),
         "vdd vdd 0 {vdd}", "vss vss 0 0",
         "ven en 0 pwl(0 0 1n 0 1.05n {vdd})",
         f"vref ref 0 pulse(0 {{vdd}} {T0} {EDGE} {EDGE} {T / 2 - EDGE} {T})"]
    t_from, t_to = tref(CYCLES[0]) - 1.5e-9, tref(CYCLES[-1]) + T - 0.5e-9
    for off in OFFSETS_PS:
        t = tag(off)
        L += [f"vdiv_{t} div_{t} 0 pulse(0 {{vdd}} {T0 + off * 1e-12} {EDGE} {EDGE} {T / 2 - EDGE} {T})",
              f"xp_{t} ref div_{t} en up_{t} upb_{t} dn_{t} dnb_{t} vdd vss pfd",
              f"xd_{t} ref div_{t} up_{t} dn_{t} pt_{t} p1_{t} p2_{t} vdd vss dlf_phase"]
        L += [f"c{n}_{t} {n}_{t} 0 20f" for n in ("up", "upb", "dn", "dnb")]
        L += [f"c{n}_{t} {n}_{t} 0 50f" for n in ("pt", "p1", "p2")]
        # waveform overlap checks: both above vdd/2 at once shows as a maximum above vdd/2
        L += [f"bo1_{t} o1_{t} 0 v=min(v(pt_{t}), max(v(up_{t}), v(dn_{t})))",
              f"bo2_{t} o2_{t} 0 v=max(min(v(pt_{t}), v(p1_{t})), max(min(v(p1_{t}), v(p2_{t})), min(v(pt_{t}), v(p2_{t}))))",
              f".meas tran ovu_{t} max v(o1_{t}) from={t_from} to={t_to}",
              f".meas tran ovp_{t} max v(o2_{t}) from={t_from} to={t_to}"]
        for k in CYCLES:
            for s in SIGS:
                td = tref(k) + WIN[s]
                L += [f".meas tran {s}r_{t}_{k} when v({s}_{t})={{vdd/2}} rise=1 td={td}",
                      f".meas tran {s}f_{t}_{k} when v({s}_{t})={{vdd/2}} fall=1 td={td}"]
    L += [".options method=trap reltol=1e-3",
          f".tran 10p {tref(CYCLES[-1]) + T + 0.5e-9}", ".end", ""]
    return "\n".join(L)


def run(c):
    d = coedra.rundir("dlf_phase", c)
    log = coedra.ngspice(deck(c), d, "dlf_phase")
    m = lambda n: coedra.meas(log, n)  # noqa: E731
    rows, gaps, order, updn = [], [], True, True
    for off in OFFSETS_PS:
        t = tag(off)
        if m(f"ovu_{t}") >= c.vdd / 2:
            updn = False
        if m(f"ovp_{t}") >= c.vdd / 2:
            order = False
        e = {}
        for k in CYCLES:
            r = tref(k)
            for s in SIGS:
                rise, fall = m(f"{s}r_{t}_{k}") - r, m(f"{s}f_{t}_{k}") - r
                if not rise < fall:
                    raise coedra.BenchError(f"{s} at offset {off} ps, cycle {k}: no whole pulse found")
                e[k, s] = (rise, fall)
            rows.append([c.tag, off, k, f"{r * 1e9:.4f}"] +
                        [f"{x * 1e9:.4f}" for s in SIGS for x in e[k, s]])
        for k in CYCLES:
            reset_end = max(e[k, "up"][1], e[k, "dn"][1])
            pt, p1, p2 = e[k, "pt"], e[k, "p1"], e[k, "p2"]
            if reset_end >= pt[0]:
                updn = False
            g = [p1[0] - pt[1], p2[0] - p1[1]]
            if (k + 1) in CYCLES:
                g.append(T + e[k + 1, "pt"][0] - p2[1])
            gaps += g
            if min(g) <= 0:
                order = False
            if abs(off) <= 50 and p2[1] >= T:
                order = False
            if off == 0 and k == CYCLES[0]:
                z = dict(pt=pt, p1=p1, p2=p2, guard=pt[0] - reset_end)
    with open(d / "phases.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "div_offset_ps", "cycle", "ref_abs_ns"] +
                   [f"{s}_{x}_ns" for s in SIGS for x in ("rise", "fall")])
        w.writerows(rows)
    for s in ("pt", "p1", "p2"):
        coedra.figure(f"{s}_start_ns", z[s][0] * 1e9, "{:.3f}")
        coedra.figure(f"{s}_end_ns", z[s][1] * 1e9, "{:.3f}")
    coedra.figure("guard_ps", z["guard"] * 1e12, "{:.0f}")
    coedra.figure("min_gap_ps", min(gaps) * 1e12, "{:.0f}")
    coedra.figure("order_ok", 1 if order else 0, "{:d}")
    coedra.figure("overlap_updn_ok", 1 if updn else 0, "{:d}")


if __name__ == "__main__":
    coedra.main("dlf_phase", run)
