#!/usr/bin/env python3
"""Coedra bench model_loop: the behavioural loop locking at 3.5 GHz (M = 7, N = 28).

The model in model/ (Verilog-A oscillator, filter, pump and FVC; XSPICE detector, dividers,
one-shot and dlf_phase) starts with vctrl, vs, Cf and Cc preset to vmid; the preset is released
after tpre and the loop acquires. Over the last 200 ns it prints:
  lock_offset_ps  mean of (div rising edge - ref rising edge) at the detector's inputs
  lock_ptp_ps     peak-to-peak of that offset
  fdiv_mhz        mean divided frequency
  vctrl_v         mean control voltage
  locked          1 when |offset| <= 100 ps, peak-to-peak <= 50 ps and fdiv within 0.1 % of fref
and writes the XSPICE dlf_phase's edge times, relative to each ref rising edge, to
phases_model.csv in its run folder.
"""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402

ROOT = coedra.ROOT
MODEL = ROOT / "model"
OSDI_DIR = ROOT / "build" / "osdi"
VA = ["vco", "dlf", "cp", "fvc"]

M = 7
FREF = 125e6
F0 = 3.5e9                # the 3.5 GHz band's centre, vctrl = 0.6 V (architecture, section 3)
TSTOP = 2.0e-6            # simulated time, s
WINDOW = 200e-9           # figures over the last 200 ns
STEPS_PER_CYCLE = 50      # time steps a VCO cycle


def build_osdi():
    """Compile model/*.va with OpenVAF (make model); fail if it does not."""
    r = subprocess.run(["make", "-s", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if r.returncode != 0:
        raise coedra.BenchError(f"make model failed:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    paths = [OSDI_DIR / f"{n}.osdi" for n in VA]
    for p in paths:
        if not p.exists():
            raise coedra.BenchError(f"missing {p}")
    return paths


def read_events(path):
    """An ngspice eprint listing -> {node: [(t, value), ...]} with value 0, 1 or None (X/Z)."""
    lines = Path(path).read_text().splitlines()
    names, rows, state = [], [], "head"
    for line in lines:
        s = line.strip()
        if state == "head":
            if s.startswith("Time or Step"):
                state = "names"
            continue
        if state == "names":
            if not s:
                if names:
                    state = "data"
                continue
            names.append(s)
            continue
        if s.startswith("****"):
            break
        parts = s.split()
        if len(parts) != len(names) + 1:
            continue
        rows.append(parts)
    if not names or not rows:
        raise coedra.BenchError(f"no events in {path}")
    out = {n: [] for n in names}
    last = {n: None for n in names}
    for parts in rows:
        t = float(parts[0])
        for n, v in zip(names, parts[1:]):
            val = {"0": 0, "1": 1}.get(v[0])
            if val != last[n]:
                out[n].append((t, val))
                last[n] = val
    return out


def edges(ev, rising=True):
    """Times at which a digital node goes to 1 (rising) or to 0 (falling)."""
    want = 1 if rising else 0
    res = []
    prev = None
    for t, v in ev:
        if v == want and prev is not None and prev != want:
            res.append(t)
        prev = v
    return res


def deck(tstop, maxstep, out, extra=""):
    """The closed-loop deck; EXTRA is .param lines that override params.spice."""
    return f"""* Coedra model_loop: behavioural loop at M = {M}
.include {MODEL}/params.spice
.param mdiv={M} hc={M // 2} f0={F0:g}
{extra}
.include {MODEL}/loop.spice
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
save vctrl vs
tran {maxstep:.5g} {tstop:.5g} 0 {maxstep:.5g}
wrdata {out}/vctrl.txt vctrl vs
eprint d_ref d_div d_up d_dn > {out}/ev_pfd.txt
eprint d_ref d_pt d_p1 d_p2 > {out}/ev_phase.txt
.endc
.end
"""


def phase_rows(ev, t_from, t_to):
    """One row a ref cycle in [t_from, t_to): each phase's edges relative to ref's rising edge."""
    refs = [t for t in edges(ev["d_ref"]) if t_from <= t < t_to]
    sig = {}
    for n in ("d_pt", "d_p1", "d_p2"):
        sig[n] = (edges(ev[n], True), edges(ev[n], False))
    rows = []
    for i, tr in enumerate(refs[:-1]):
        tn = refs[i + 1]
        row = [i, tr * 1e9]
        for n in ("d_pt", "d_p1", "d_p2"):
            r = [t for t in sig[n][0] if tr <= t < tn]
            f = [t for t in sig[n][1] if r and r[0] < t < tn + 8e-9]
            row += [(r[0] - tr) * 1e12 if r else float("nan"),
                    (f[0] - tr) * 1e12 if f else float("nan")]
        rows.append(row)
    return rows


def run(corner):
    if corner.name != "tt":
        raise coedra.BenchError("model_loop runs at tt only: the model carries tt figures")
    osdi = build_osdi()
    d = coedra.rundir("model_loop", corner)
    maxstep = 1.0 / (STEPS_PER_CYCLE * F0)
    coedra.ngspice(deck(TSTOP, maxstep, d), d, "loop", extra_osdi=osdi)

    ev = read_events(d / "ev_pfd.txt")
    ev.update({k: v for k, v in read_events(d / "ev_phase.txt").items() if k != "d_ref"})
    t0 = TSTOP - WINDOW
    refs = edges(ev["d_ref"])
    divs = [t for t in edges(ev["d_div"]) if t >= t0]
    if len(divs) < 20:
        raise coedra.BenchError(f"only {len(divs)} divided edges in the last 200 ns")
    offs = []
    for t in divs:
        tr = min(refs, key=lambda r: abs(r - t))
        offs.append(t - tr)
    off = sum(offs) / len(offs)
    ptp = max(offs) - min(offs)
    fdiv = (len(divs) - 1) / (divs[-1] - divs[0])

    import numpy as np
    v = coedra.read_wrdata(d / "vctrl.txt")
    sel = v[:, 0] >= t0
    if not sel.any():
        raise coedra.BenchError("no vctrl samples in the window")
    vctrl = float(np.mean(v[sel, 1]))

    locked = int(abs(off) <= 100e-12 and ptp <= 50e-12 and abs(fdiv / FREF - 1) <= 1e-3)

    rows = phase_rows(ev, t0, TSTOP)
    if not rows:
        raise coedra.BenchError("no dlf_phase edges in the window")
    with open(d / "phases_model.csv", "w") as f:
        f.write("cycle,ref_ns,pt_rise_ps,pt_fall_ps,p1_rise_ps,p1_fall_ps,p2_rise_ps,p2_fall_ps\n")
        for r in rows:
            f.write(",".join([str(r[0])] + [f"{x:.1f}" for x in r[1:]]) + "\n")

    coedra.figure("lock_offset_ps", off * 1e12)
    coedra.figure("lock_ptp_ps", ptp * 1e12)
    coedra.figure("fdiv_mhz", fdiv / 1e6, "{:.5f}")
    coedra.figure("vctrl_v", vctrl, "{:.4f}")
    coedra.figure("locked", locked, "{:d}")


if __name__ == "__main__":
    coedra.main("model_loop", run)
