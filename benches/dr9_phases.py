#!/usr/bin/env python3
"""Coedra bench dr9_phases (design-review DR-9): the model's dlf_phase against the transistor cell.

One deck drives the XSPICE dlf_phase_x (model/, delays from params.spice) and the transistor
dlf_phase (netlist/dlf_phase.spice) with the same ref, div, up and dn: 125 MHz, 0..vdd, 30 ps
edges, div offset from ref by a few amounts a cycle, up and dn shaped as the detector's pulses.
Each phase output of the transistor cell carries 50 fF of switch gates. For every ref cycle the
rising and falling edges of pt, p1 and p2 (vdd/2, relative to ref's rising edge at vdd/2) are
compared. Prints:
  max_edge_diff_ps  largest |model - transistor| over all edges and cycles
  agree_ok          1 when max_edge_diff_ps <= 100
and writes both sets of edge times to phases_dr9.csv in its run folder, and to ph_fit.spice the
dlf_phase_x delays that reproduce the transistor cell's mean edges in the zero-offset cycles
(for model/params.spice when the cell changes).
A missing cell, a failed simulation or a missing edge fails the bench.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402

ROOT = coedra.ROOT
MODEL = ROOT / "model"
TREF = 8e-9
T1 = 2e-9                  # first ref rising edge (50 % point)
TEDGE = 30e-12             # 0-100 % edge of every stimulus
DIV_OFFSETS = [0, 0, 50e-12, -50e-12, 300e-12, -300e-12, 1e-9, -1e-9, 0, 0]   # div - ref
PFD_TCK = 188e-12          # detector clock-to-output (transistor pfd at tt, as in params.spice)
PFD_WIDTH = 527e-12        # up and dn fall this long after the later input (pfd at tt)
DIV_HIGH = 3 * TREF / 7    # /7 output high for 3 of its 7 input cycles
LIMIT = 100e-12
PHASES = ("pt", "p1", "p2")


def pwl(edges, vdd, tstop):
    """PWL text of a 0..vdd wave from a list of (t50, rising) edges at their 50 % points."""
    pts = [(0.0, 0.0)]
    for t, rising in edges:
        a, b = (0.0, vdd) if rising else (vdd, 0.0)
        pts += [(t - TEDGE / 2, a), (t + TEDGE / 2, b)]
    pts.append((tstop, pts[-1][1]))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def stimuli(vdd, tstop):
    ref, div, up, dn = [], [], [], []
    for k, off in enumerate(DIV_OFFSETS):
        tr = T1 + k * TREF
        td = tr + off
        ref += [(tr, True), (tr + TREF / 2, False)]
        div += [(td, True), (td + DIV_HIGH, False)]
        tend = max(tr, td) + PFD_WIDTH
        up += [(tr + PFD_TCK, True), (tend, False)]
        dn += [(td + PFD_TCK, True), (tend, False)]
    return {n: pwl(e, vdd, tstop) for n, e in (("ref", ref), ("div", div), ("up", up), ("dn", dn))}


def deck(corner, out, tstop):
    vdd = corner.vdd
    s = stimuli(vdd, tstop)
    cellnames = ["dlf_phase"]
    return f"""* Coedra dr9_phases: XSPICE dlf_phase_x against the transistor dlf_phase
{corner.header_text}
{coedra.cells(cellnames)}
.include {MODEL}/params.spice
.include {MODEL}/dlf_phase_x.spice
vdd vdd 0 {vdd:g}
vref ref 0 pwl({s['ref']})
vdiv div 0 pwl({s['div']})
vup up 0 pwl({s['up']})
vdn dn 0 pwl({s['dn']})

* transistor cell, 50 fF of switch gates on each phase
xt ref div up dn pt p1 p2 vdd 0 dlf_phase
cpt pt 0 50f
cp1 p1 0 50f
cp2 p2 0 50f

* model: the same inputs through bridges at vdd/2
ain [ref div up dn] [d_ref d_div d_up d_dn] adc_dr9
.model adc_dr9 adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)
xm d_ref d_div d_up d_dn d_pt d_p1 d_p2 dlf_phase_x tff={{ph_tff}} ts={{ph_ts}} tpt={{ph_tpt}}
+ tgap1={{ph_tgap1}} tp1={{ph_tp1}} tgap2={{ph_tgap2}} tp2={{ph_tp2}} tclr={{ph_tclr}}

.options method=trap reltol=1e-4
.control
tran 2p {tstop:.6g} 0 5p
wrdata {out}/transistor.txt v(ref) v(pt) v(p1) v(p2)
eprint d_ref d_pt d_p1 d_p2 > {out}/model_events.txt
.endc
.end
"""


def crossings(t, v, level):
    """Rising and falling crossing times of v through level, linearly interpolated."""
    import numpy as np
    s = v - level
    idx = np.nonzero(np.sign(s[:-1]) * np.sign(s[1:]) < 0)[0]
    rise, fall = [], []
    for i in idx:
        tc = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
        (rise if s[i + 1] > s[i] else fall).append(float(tc))
    return rise, fall


def cycle_edges(refs, rise, fall):
    """For each ref edge: (rise, fall) of the first pulse that starts within that cycle, relative."""
    out = []
    for i, tr in enumerate(refs):
        tn = refs[i + 1] if i + 1 < len(refs) else tr + TREF
        r = [t for t in rise if tr <= t < tn]
        if not r:
            out.append((None, None))
            continue
        f = [t for t in fall if t > r[0]]
        out.append((r[0] - tr, f[0] - tr if f else None))
    return out


def write_fit(path, table):
    """.param lines for dlf_phase_x fitted to the transistor edges of the zero-offset cycles.

    In the model pt rises tff + ts + two gates (tg) + the bridge (1 ps) after up and dn fall;
    every later edge follows the one before by one delay of the chain."""
    zero = [k for k, off in enumerate(DIV_OFFSETS) if off == 0]
    mean = {}
    for ph in PHASES:
        for e in (0, 1):
            mean[(ph, e)] = sum(table[("transistor", ph)][k][e] for k in zero) / len(zero)
    tff, tg = 150e-12, 20e-12                # as in params.spice and dlf_phase_x
    fit = {
        "ph_ts": mean[("pt", 0)] - (PFD_WIDTH + tff + 2 * tg + 1e-12),
        "ph_tpt": mean[("pt", 1)] - mean[("pt", 0)],
        "ph_tgap1": mean[("p1", 0)] - mean[("pt", 1)],
        "ph_tp1": mean[("p1", 1)] - mean[("p1", 0)],
        "ph_tgap2": mean[("p2", 0)] - mean[("p1", 1)],
        "ph_tp2": mean[("p2", 1)] - mean[("p2", 0)],
    }
    with open(path, "w") as f:
        f.write("* dlf_phase_x delays fitted to the transistor dlf_phase (benches/dr9_phases.py)\n")
        f.write(".param " + " ".join(f"{k}={v * 1e12:.0f}p" for k, v in fit.items()) + "\n")


def run(corner):
    if corner.name != "tt":
        raise coedra.BenchError("dr9_phases runs at tt only: the model's phases are fitted there")
    if not corner.under_signoff and not (ROOT / "netlist" / "dlf_phase.spice").exists():
        raise coedra.BenchError("netlist/dlf_phase.spice is not there yet: the check cannot run")
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import model_loop as ml
    d = coedra.rundir("dr9_phases", corner)
    tstop = T1 + len(DIV_OFFSETS) * TREF
    coedra.ngspice(deck(corner, d, tstop), d, "dr9")

    data = coedra.read_wrdata(d / "transistor.txt")
    t = data[:, 0]
    vdd = corner.vdd
    trefs, _ = crossings(t, data[:, 1], vdd / 2)
    ev = ml.read_events(d / "model_events.txt")
    mrefs = ml.edges(ev["d_ref"])
    if len(trefs) != len(DIV_OFFSETS) or len(mrefs) != len(DIV_OFFSETS):
        raise coedra.BenchError(f"ref edges: {len(trefs)} analog, {len(mrefs)} model")
    table = {}
    for j, ph in enumerate(PHASES):
        tr_, tf_ = crossings(t, data[:, 3 + 2 * j], vdd / 2)
        table[("transistor", ph)] = cycle_edges(trefs, tr_, tf_)
        table[("model", ph)] = cycle_edges(mrefs, ml.edges(ev["d_" + ph], True),
                                           ml.edges(ev["d_" + ph], False))
    worst = 0.0
    rows = []
    for k, off in enumerate(DIV_OFFSETS):
        row = [k, off * 1e12]
        for ph in PHASES:
            for e in (0, 1):
                a = table[("model", ph)][k][e]
                b = table[("transistor", ph)][k][e]
                if a is None or b is None:
                    raise coedra.BenchError(
                        f"cycle {k}: {ph} {'rise' if e == 0 else 'fall'} missing "
                        f"({'model' if a is None else 'transistor'})")
                worst = max(worst, abs(a - b))
                row += [a * 1e12, b * 1e12]
        rows.append(row)
    with open(d / "phases_dr9.csv", "w") as f:
        cols = ["cycle", "div_offset_ps"]
        for ph in PHASES:
            for e in ("rise", "fall"):
                cols += [f"{ph}_{e}_model_ps", f"{ph}_{e}_transistor_ps"]
        f.write(",".join(cols) + "\n")
        for r in rows:
            f.write(",".join([str(r[0])] + [f"{x:.1f}" for x in r[1:]]) + "\n")
    write_fit(d / "ph_fit.spice", table)
    coedra.figure("max_edge_diff_ps", worst * 1e12)
    coedra.figure("agree_ok", int(worst <= LIMIT), "{:d}")


if __name__ == "__main__":
    coedra.main("dr9_phases", run)
