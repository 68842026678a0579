#!/usr/bin/env python3
"""preset bench (DR-6) and the dlf's own checks, at one corner."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
from lockmeas import rising_edges  # noqa: E402
from loop import NODESET  # noqa: E402

BENCH = "preset"
HERE = Path(__file__).resolve().parent
STDCELL = coedra.STDCELLS
CELLS = ["ref_rx", "tspc_dff", "pfd_drv", "tspc_div23", "cml2cmos", "bias_gen", "cp", "dlf_phase", "dlf"]
CS, CH, CC = 2e-12, 2e-12, 150e-12
QPKT = 75e-6 * 100e-12
T = 8e-9
TD0 = 4e-9          # first guess of the reference's delay
T_PRESET = 4.5e-6
T_PK = 120e-9       # the packet's cycle starts about here, 12 cycles after the release
FIND = 2            # ref's cycle of the first pass at which div's edge is taken


def fields(c, **kw):
    f = dict(tag=c.tag, header=c.header_text, cells=coedra.cells(CELLS), stdcells=STDCELL,
             root=coedra.ROOT, vdd=f"{c.vdd:g}", vcc=f"{c.vcc:g}", vh=f"{c.vdd / 2:g}",
             vcm=f"{c.vcc - 0.17:g}", maxstep="10p")
    f.update(kw)
    return f


def rest(c):
    """divm's CML clock held apart, 300 mV, high at vcc less 20 mV."""
    return dict(vckp=f"{c.vcc - 0.02:g}", vckn=f"{c.vcc - 0.32:g}")


def sim(c, deck, name, **kw):
    """A deck's run; a "timestep too small" stop (bias_gen's xq1 in its start at ss_hot) is run
    once more at 0.8 of its maximum step."""
    d = coedra.rundir(BENCH, c)
    text = (HERE / deck).read_text()
    step = fields(c, **kw)["maxstep"]
    scale = {"n": 1e-9, "p": 1e-12}[step[-1]]
    finer = dict(kw, maxstep=f"{0.8 * float(step[:-1]) * scale:.4g}")
    return coedra.ngspice(text.format(**fields(c, **kw)), d, name,
                          fallbacks=(text.format(**fields(c, **finer)),)), d


def dlf_run(c, td, t_pk, t_stop, name, reltol, nodeset=None):
    """The step deck; NODESET (else bias_gen's working point) as the operating point's guess."""
    nodeset = nodeset or "\n".join(f".nodeset v(xbias.{n})={v:g}"
                                    for n, v in NODESET[c.name].items())
    log, d = sim(c, "preset_dlf.sp", name, nodeset=nodeset, reltol=reltol, td_ref=f"{td:.6g}",
                 pw_ref=f"{T / 2 - 125e-12:.6g}",
                 tref=f"{T:g}", t_pk=f"{t_pk:.6g}", t_pk1=f"{t_pk + 10e-12:.6g}",
                 t_pk2=f"{t_pk + 90e-12:.6g}", t_pk3=f"{t_pk + 100e-12:.6g}", t_stop=f"{t_stop:.6g}")
    data = coedra.read_wrdata(d / "dlf.dat")
    coedra.reached(data[:, 0], t_stop, name)
    return data, log


def run(c):
    vh = c.vdd / 2
    # deck 1: bias_gen and the dlf from 0 V, en and preset high together, phases at rest
    log, d = sim(c, "preset.sp", "preset", t_stop=f"{T_PRESET:g}", maxstep="5n", **rest(c))
    coedra.reached(coedra.read_wrdata(d / "end.dat")[:, 0], T_PRESET, "preset")
    m = lambda n: coedra.meas(log, n)  # noqa: E731
    if max(m("phmax"), m("p1max"), m("p2max")) > 0.1 * c.vdd:
        raise coedra.BenchError("a filter phase rose in the preset run")
    err = max(m(f"err_{n}") for n in ["vctrl", "vs", "cc", "cf"])
    coedra.figure("preset_err_mv", err * 1e3)
    coedra.figure("preset_settle_ns", (max(m(f"ts_{n}") for n in ["vctrl", "vs", "cc"]) - 10e-9) * 1e9)
    coedra.figure("vmid_v", m("vmid_at1u"))
    coedra.figure("step_settle_ns", (max(m(f"tt_{n}") for n in ["vctrl", "vs", "cc"]) - 3.01e-6) * 1e9)
    coedra.figure("step_v", m("vhi_fin") - m("vlo_fin"))

    # deck 2: the first pass finds div's edge, the second puts ref's on it at the detector's pins
    # edges only in the first pass; the second measures a step of about 1.2 mV
    t_find = TD0 + FIND * T + 1e-9
    data, log = dlf_run(c, TD0, t_find + 1e-9, t_find, "dlf_find", "1e-3")
    t = data[:, 0]
    ref_r, div_r = rising_edges(t, data[:, 1], vh), rising_edges(t, data[:, 2], vh)
    rf = ref_r[np.searchsorted(ref_r, TD0 + FIND * T - 1e-9)]
    dv = div_r[np.argmin(abs(div_r - rf))]
    td = TD0 + (dv - rf)
    if td < 2e-9:
        td += T
    # the packet 0.5 ns before ref's edge at the pin in the cycle after T_PK
    k = int(np.ceil((T_PK - td) / T))
    t_ref_k = td + (rf - TD0 - FIND * T) + k * T
    t_stop = t_ref_k + T
    data, _ = dlf_run(c, td, t_ref_k - 0.5e-9, t_stop, "dlf", "1e-4",
                      coedra.start_nodeset(log, "dlf_find"))
    t, pt, vc, vp = data[:, 0], data[:, 3], data[:, 4], data[:, 5]
    pt_f = rising_edges(t, -pt, -vh)
    # vctrl after pt in the packet's cycle and the two before: the step less the cycle's drift
    ends = [pt_f[np.searchsorted(pt_f, t_ref_k - j * T)] + 0.1e-9 for j in (2, 1, 0)]
    if not all(0 < e - (t_ref_k - j * T) < T / 2 for e, j in zip(ends, (2, 1, 0))):
        raise coedra.BenchError("pt's end not found in the packet's cycle or the two before")
    va, vb, vcur = np.interp(ends, t, vc)
    step = (vcur - vb) - (vb - va)
    coedra.figure("dstep_mv", step * 1e3)
    coedra.figure("dstep_ratio", step / (QPKT / (CS + CH)))
    # steady state: the cycle before the packet's, ref edge to ref edge
    tu = np.linspace(t_ref_k - 1.0e-9 - T, t_ref_k - 1.0e-9, 4001)
    vu = np.interp(tu, t, vc)
    coedra.figure("ripple_mv", (vu.max() - vu.min()) * 1e3)
    fc = np.trapezoid(vu * np.cos(2 * np.pi * tu / T), tu)
    fs = np.trapezoid(vu * np.sin(2 * np.pi * tu / T), tu)
    coedra.figure("fund_uv", 2 / T * (fc ** 2 + fs ** 2) ** 0.5 * 1e6)
    # vctrl's mean over that cycle less vpre's (charge left by the switches)
    coedra.figure("vctrl_offset_mv", (vu.mean() - np.interp(tu, t, vp).mean()) * 1e3)

    # deck 3: leakage with no pulses, the phases' drivers at rest
    log, d = sim(c, "preset_leak.sp", "leak", v08=f"{0.8 * c.vdd:g}", v02=f"{0.2 * c.vdd:g}",
                 **rest(c))
    coedra.reached(coedra.read_wrdata(d / "end.dat")[:, 0], 1.35e-6, "leak")
    m = lambda n: coedra.meas(log, n)  # noqa: E731
    if max(m("phmax"), m("p1max"), m("p2max")) > 0.1 * c.vdd:
        raise coedra.BenchError("a filter phase rose in the leakage run")
    leak = lambda a, b, cap: abs(m(b) - m(a)) * cap / 1e-6  # noqa: E731
    coedra.figure("leak_na", max(leak("a3", "b3", CH), leak("a4", "b4", CH)) * 1e9)
    coedra.figure("leak_vs_na", max(leak("as3", "bs3", CS), leak("as4", "bs4", CS)) * 1e9)
    coedra.figure("leak_cc_na", max(leak("ac3", "bc3", CC), leak("ac4", "bc4", CC)) * 1e9)


if __name__ == "__main__":
    coedra.main(BENCH, run)
