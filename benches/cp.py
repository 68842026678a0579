#!/usr/bin/env python3
"""Bench cp: the charge pump from the detector and bias_gen into the filter, at one corner."""
import concurrent.futures as cf
import re
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C

HERE = Path(__file__).resolve().parent
STDCELLS = C.STDCELLS
LEAVES = ["cp", "bias_gen", "pfd_drv", "tspc_dff", "ref_rx", "dlf", "dlf_phase", "fvc",
          "cml2cmos", "tspc_div23"]
VS_FRACS = (0.2, 0.5, 0.8)
CODES = (0, 16, 31)
SEEDS = range(1, 31)
MC_JOBS = 1               # mismatch samples at once
TREF = 8e-9
TD = 2e-9                 # first guess of the reference's delay
# times from the first ref and div edge, at TD after alignment
T_REL = 2e-9              # detector on, filter released
T_LEAK = (4e-9, 7.5e-9)   # idle current after release
T_PAIR = (7e-9, 15e-9)    # period of the first pulse pair after release
ALIGN_PS = 5              # ref and div apart at the detector's pins, at most


def deck(name, **fields):
    return (HERE / name).read_text().format(**fields)


def common(c, cells=None):
    return dict(tag=c.tag, header=c.header_text, cells=cells or C.cells(LEAVES), vdd=f"{c.vdd:g}",
                vcc=f"{c.vcc:g}", vhalf=f"{0.5 * c.vdd:g}",
                **{f"vs{int(fr * 100)}": f"{fr * c.vdd:g}" for fr in VS_FRACS})


def static(c, rd):
    log = C.ngspice(deck("cp_dc.sp", **common(c)), rd, "dc")
    val = {}
    for code in CODES:
        for d in ("up", "dn"):
            val[f"{d}_c{code}"] = C.meas(log, f"{d}_c{code}") * 1e6
    for fr in (0.2, 0.8):
        for d in ("up", "dn"):
            val[f"{d}_vs{int(fr * 100)}"] = C.meas(log, f"{d}_vs{int(fr * 100)}") * 1e6
    val["up_vs50"], val["dn_vs50"] = val["up_c16"], val["dn_c16"]
    return val, C.meas(log, "ifvc_a") * 1e6


def fields(c, fr, td, t_stop, pair_meas):
    f = common(c)
    f.update(stdcells=STDCELLS, root=C.ROOT, vs=f"{fr * c.vdd:g}", vs_pct=int(fr * 100),
             vcm=f"{c.vcc - 0.17:g}", td_ref=f"{td:.6g}", pw=f"{TREF / 2 - 125e-12:g}",
             tref=f"{TREF:g}", t_rel=f"{td + T_REL:.6g}", t_rel_end=f"{td + T_REL + 50e-12:.6g}",
             t_l1=f"{td + T_LEAK[0]:.6g}", t_l2=f"{td + T_LEAK[1]:.6g}",
             t_p1=f"{td + T_PAIR[0]:.6g}", t_p2=f"{td + T_PAIR[1]:.6g}", t_stop=f"{t_stop:.6g}")
    # alignment read in the find run from 1 ns, in a pair run in the pair's period
    f["t_a"] = f["t_p1"] if pair_meas else "1e-09"
    f["pair_meas"] = deck("cp_pair_meas.sp", **f) if pair_meas else "* find run: edges only"
    return f


def find(c, rd):
    """The reference's delay that puts ref's edge on div's at the detector's pins."""
    t_stop = TD + TREF - 0.5e-9
    log = C.ngspice(deck("cp_pair.sp", **fields(c, 0.5, TD, t_stop, False)), rd, "pair_find")
    if C.meas(log, "t_end") < t_stop - 1e-12:
        raise C.BenchError("pair_find: run ends short of its stop time")
    td = TD + C.meas(log, "rdiv") - C.meas(log, "rref")
    return td + TREF if td < TD else td


def pair(c, rd, fr, td, icp):
    """Net charge of the pulse pair, less ICP times div's lag at the pins (gain one near lock)."""
    t_stop = td + T_PAIR[1] + 0.2e-9
    name = f"pair_vs{int(fr * 100)}"
    log = C.ngspice(deck("cp_pair.sp", **fields(c, fr, td, t_stop, True)), rd, name)
    if C.meas(log, "t_end") < t_stop - 1e-12:
        raise C.BenchError(f"{name}: run ends short of its stop time")
    align = (C.meas(log, "rdiv") - C.meas(log, "rref")) * 1e12
    if abs(align) > ALIGN_PS:
        raise C.BenchError(f"{name}: ref and div {align:.2f} ps apart at the detector")
    leak = C.meas(log, "q_leak") / (T_LEAK[1] - T_LEAK[0])
    q = C.meas(log, "q_pair") - leak * (T_PAIR[1] - T_PAIR[0]) - icp * align * 1e-12
    for w in ("up_w", "dn_w"):
        if not 100e-12 < C.meas(log, w) < 1e-9:
            raise C.BenchError(f"{name}: {w} {C.meas(log, w):.3g} s, not a detector reset pulse")
    return q, C.meas(log, "up_w"), C.meas(log, "dn_w"), align


def opened(cells):
    """The pump's netlist with the servo amplifier's input gates (MAN1, MAP5) on a node of their
    own, vrepi, where the deck opens the loop."""
    m = re.search(r"^\.subckt\s+cp\s.*?^\.ends", cells, re.M | re.S | re.I)
    if not m:
        raise C.BenchError("subckt cp not in the netlist")
    out, n = [], 0
    for line in m.group(0).splitlines():
        f = line.split()
        if f and f[0].upper() in ("XMAN1", "XMAP5"):
            if f[2].lower() != "vrep":
                raise C.BenchError(f"{f[0]}: gate is {f[2]}, not vrep")
            f[2] = "vrepi"
            line, n = " ".join(f), n + 1
        out.append(line)
    if n != 2:
        raise C.BenchError("servo amplifier inputs MAN1 and MAP5 not found in cp")
    return cells[:m.start()] + "\n".join(out) + cells[m.end():]


def margin(path):
    """Phase margin (deg) and unity-gain frequency (Hz) of the loop gain in PATH."""
    d = C.read_wrdata(path)
    f, t = d[:, 0], d[:, -2] + 1j * d[:, -1]
    if f[-1] < 9.9e9:
        raise C.BenchError(f"{path.name}: sweep ends at {f[-1]:.3g} Hz")
    mag, ph = np.abs(t), np.degrees(np.unwrap(np.angle(t)))
    ph -= 360 * round(ph[0] / 360)
    if mag[0] <= 1:
        raise C.BenchError(f"{path.name}: loop gain {mag[0]:.3g} at {f[0]:.3g} Hz, no crossing")
    k = np.nonzero(mag < 1)[0]
    if not len(k):
        raise C.BenchError(f"{path.name}: loop gain above 1 to {f[-1]:.3g} Hz")
    k = k[0]
    a = np.log(mag[k - 1]) / (np.log(mag[k - 1]) - np.log(mag[k]))
    fu = np.exp(np.log(f[k - 1]) + a * (np.log(f[k]) - np.log(f[k - 1])))
    return 180 + ph[k - 1] + a * (ph[k] - ph[k - 1]), fu


def servo(c, rd):
    cells = opened(C.cells(LEAVES))
    pms, ugfs = [], []
    for fr in VS_FRACS:
        for code in CODES:
            case = f"servo_vs{int(fr * 100)}_c{code}"
            f = common(c, cells)
            f.update(case=case, vs=f"{fr * c.vdd:g}", vs_pct=int(fr * 100), code=code,
                     **{f"t{k}": f"{b * c.vdd:g}" for k, b in zip((4, 3, 2, 1, 0), C.bits(code, 5))})
            C.ngspice(deck("cp_servo.sp", **f), rd, case)
            pm, fu = margin(rd / f"{case}.dat")
            C.figure(f"servo_pm_deg_vs{int(fr * 100)}_c{code}", pm, "{:.1f}")
            pms.append(pm)
            ugfs.append(fu)
    C.figure("servo_pm_deg", min(pms), "{:.1f}")
    C.figure("servo_ugf_mhz", min(ugfs) / 1e6, "{:.3g}")


def sample(c, rd, seed):
    f = common(c)
    f.update(header=c.mismatch_header(seed), seed=seed)
    # a folder a sample: ngspice reads the .spiceinit that each run writes beside its deck
    log = C.ngspice(deck("cp_mismatch.sp", **f), rd / f"seed{seed}", "sample")
    return C.meas(log, "up_a"), C.meas(log, "dn_a")


def mismatch(c, rd):
    with cf.ThreadPoolExecutor(MC_JOBS) as ex:
        res = list(ex.map(lambda s: sample(c, rd, s), SEEDS))
    mm = [100 * (u - d) / (0.5 * (u + d)) for u, d in res]
    C.figure("mismatch_sigma_pct", statistics.stdev(mm), "{:.3g}")
    C.figure("mismatch_mean_pct", statistics.mean(mm), "{:.3g}")


def run(c):
    rd = C.rundir("cp", c)
    val, ifvc = static(c, rd)
    for code in CODES:
        C.figure(f"icp_up_ua_c{code}", val[f"up_c{code}"])
        C.figure(f"icp_dn_ua_c{code}", val[f"dn_c{code}"])
    worst = 0.0
    for fr in VS_FRACS:
        iu, idn = val[f"up_vs{int(fr * 100)}"], val[f"dn_vs{int(fr * 100)}"]
        C.figure(f"icp_up_ua_vs{int(fr * 100)}", iu)
        C.figure(f"icp_dn_ua_vs{int(fr * 100)}", idn)
        mm = 100 * (iu - idn) / (0.5 * (iu + idn))
        worst = mm if abs(mm) > abs(worst) else worst
    C.figure("mismatch_pct", worst)
    icp = 0.5 * (val["up_c16"] + val["dn_c16"])
    C.figure("ifvc_ua", ifvc)
    C.figure("icp_over_ifvc", icp / ifvc)

    qs = {}
    td = find(c, rd)
    for fr in VS_FRACS:
        pct = int(fr * 100)
        q, wu, wd, align = pair(c, rd, fr, td, 0.5e-6 * (val[f"up_vs{pct}"] + val[f"dn_vs{pct}"]))
        qs[fr] = q
        if fr == 0.5:
            C.figure("pair_align_ps", align, "{:.2f}")
            C.figure("pair_up_w_ps", wu * 1e12, "{:.1f}")
            C.figure("pair_dn_w_ps", wd * 1e12, "{:.1f}")
    C.figure("pair_q_fc", qs[0.5] * 1e15)
    C.figure("pair_offset_ps", qs[0.5] / (icp * 1e-6) * 1e12)
    qw = max(qs.values(), key=abs)
    C.figure("pair_q_fc_worst", qw * 1e15)
    C.figure("pair_offset_ps_worst", qw / (icp * 1e-6) * 1e12)

    servo(c, rd)
    # random mismatch from seeded samples, at tt only
    if c.name == "tt":
        mismatch(c, C.rundir("cp", c, "mc"))


if __name__ == "__main__":
    C.main("cp", run)
