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
JOBS = 2                  # ngspice runs at once
TREF = 8e-9
TD = 2e-9                 # first guess of the reference's delay
# times from the first ref and div edge, at TD after alignment
T_REL = 2e-9              # detector on, filter released
T_LEAK = (4e-9, 7.5e-9)   # idle current after release
T_PAIR = (7e-9, 15e-9)    # period of the first pulse pair after release
ALIGN_PS = 5              # ref and div apart at the detector's pins, at most
# charge a cycle: the divided edge SWING_LEAD before the reference's, cycles from SWING_FIRST on
SWING_LEAD = 150e-12
SWING_FIRST = 2
SWING_CYCLES = 20
OFFSET_MV = 3             # dummy node moved above vs by this in the offset pair run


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


def fields(c, fr, td, t_stop, pair_meas, cells=None):
    f = common(c, cells)
    f.update(stdcells=STDCELLS, root=C.ROOT, vs=f"{fr * c.vdd:g}", vs_pct=int(fr * 100),
             vcm=f"{c.vcc - 0.17:g}", td_ref=f"{td:.6g}", pw=f"{TREF / 2 - 125e-12:g}",
             tref=f"{TREF:g}", t_rel=f"{td + T_REL:.6g}", t_rel_end=f"{td + T_REL + 50e-12:.6g}",
             t_l1=f"{td + T_LEAK[0]:.6g}", t_l2=f"{td + T_LEAK[1]:.6g}",
             t_p1=f"{td + T_PAIR[0]:.6g}", t_p2=f"{td + T_PAIR[1]:.6g}", t_stop=f"{t_stop:.6g}")
    # alignment read in the find run from 1 ns, in a pair run in the pair's period
    f["t_a"] = f["t_p1"] if pair_meas else "1e-09"
    f["pair_meas"] = deck("cp_pair_meas.sp", **f) if pair_meas else "* find run: edges only"
    f["write"] = "* no waveform"
    f["offset"] = "* dummy node's buffer as drawn"
    f["start"] = "* bench: operating point from scratch"
    return f


def find(c, rd):
    """The reference's delay that puts ref's edge on div's at the detector's pins, and the run's
    initial solution as .nodeset lines, for the later runs at vs = 0.5 vdd (alike at time 0)."""
    t_stop = TD + TREF - 0.5e-9
    log = C.ngspice(deck("cp_pair.sp", **fields(c, 0.5, TD, t_stop, False)), rd, "pair_find")
    if C.meas(log, "t_end") < t_stop - 1e-12:
        raise C.BenchError("pair_find: run ends short of its stop time")
    td = TD + C.meas(log, "rdiv") - C.meas(log, "rref")
    start = "* bench: every node at the find run's level at time 0, as the first guess\n"
    start += C.start_nodeset(log, "pair_find") if c.temp < NODESET_MAX_TEMP else "* (none: see NODESET_MAX_TEMP)"
    return td + TREF if td < TD else td, start


def pair(c, rd, fr, td, icp, offset_mv=0, start=None):
    """Net charge of the pulse pair, less ICP times div's lag at the pins (gain one near lock);
    with OFFSET_MV, the dummy node held that far above vs by a source in the buffer's feedback;
    START, the find run's first guess at vs = 0.5 vdd."""
    t_stop = td + T_PAIR[1] + 0.2e-9
    name = f"pair_vs{int(fr * 100)}" + (f"_os{offset_mv}" if offset_mv else "")
    f = fields(c, fr, td, t_stop, True, opened(C.cells(LEAVES), *DUMMY_BREAK) if offset_mv else None)
    if offset_mv:
        f["offset"] = f"Vos xcp.vdumi xcp.vdum {-offset_mv}m"
    if start and fr == 0.5:
        f["start"] = start
    log = C.ngspice(deck("cp_pair.sp", **f), rd, name)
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


def cycle_charges(t, i, t0, period, n):
    """Charge of I in each of N periods from T0 (trapezoidal, on the simulator's own points)."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 2 or np.any(np.diff(t) < 0):
        raise C.BenchError("cycle charges: time and current are not one rising series")
    if not np.all(np.isfinite(i)):
        raise C.BenchError("cycle charges: current not finite")
    edges = t0 + period * np.arange(n + 1)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise C.BenchError(f"cycle charges: {n} periods from {t0 * 1e9:.2f} ns not in the data "
                           f"({t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns)")
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return np.diff(np.interp(edges, t, q))


def swing(c, rd, td, start):
    """The pump's charge in each of SWING_CYCLES reference cycles of real detector pulses, vs at
    half vdd, the divided edge SWING_LEAD first: its mean and its largest swing."""
    td_s = td + SWING_LEAD
    t0 = td_s + (SWING_FIRST - 0.5) * TREF
    t_stop = t0 + SWING_CYCLES * TREF + 0.2e-9
    f = fields(c, 0.5, td_s, t_stop, False)
    f["t_a"] = f"{t0:.6g}"
    f["write"] = "wrdata swing.dat i(vm)"
    f["start"] = start
    rd = rd / "swing"
    log = C.ngspice(deck("cp_pair.sp", **f), rd, "swing")
    if C.meas(log, "t_end") < t_stop - 1e-12:
        raise C.BenchError("swing: run ends short of its stop time")
    lead = (C.meas(log, "rref") - C.meas(log, "rdiv")) * 1e12
    if abs(lead - SWING_LEAD * 1e12) > ALIGN_PS:
        raise C.BenchError(f"swing: div {lead:.2f} ps before ref at the detector, not "
                           f"{SWING_LEAD * 1e12:.0f}")
    d = C.read_wrdata(rd / "swing.dat")
    q = cycle_charges(d[:, 0], d[:, 1], t0, TREF, SWING_CYCLES)
    return [("charge_mean_fc", float(np.mean(q)) * 1e15, "{:.3f}"),
            ("charge_swing_fc", float(np.ptp(q)) * 1e15, "{:.3f}"),
            ("charge_lead_ps", lead, "{:.2f}")]


def opened(cells, pins, node, new, subckt="cp"):
    """The netlist with PINS (instance: pin index) of SUBCKT moved from NODE to a node of their
    own, NEW, where a deck opens the loop."""
    m = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", cells, re.M | re.S | re.I)
    if not m:
        raise C.BenchError(f"subckt {subckt} not in the netlist")
    out, n = [], 0
    for line in m.group(0).splitlines():
        f = line.split()
        if f and f[0].upper() in pins:
            k = pins[f[0].upper()]
            if f[k].lower() != node.lower():
                raise C.BenchError(f"{f[0]}: pin {k} is {f[k]}, not {node}")
            f[k] = new
            line, n = " ".join(f), n + 1
        out.append(line)
    if n != len(pins):
        raise C.BenchError(f"{', '.join(sorted(pins))} not all found in {subckt}")
    return cells[:m.start()] + "\n".join(out) + cells[m.end():]


# where each loop is opened: the servo at its amplifier's replica inputs, the dummy-node buffer at
# its feedback inputs, the up source's gate between the amplifier's output and what it drives
SERVO_BREAK = ({"XMAN1": 2, "XMAP5": 2}, "vrep", "vrepi")
DUMMY_BREAK = ({"XMBN2": 2, "XMBP6": 2}, "vdum", "vdumi")
GATE_BREAK = ({"XMAP3": 1, "XMAN5": 1, "XMAN8": 1, "XMAP9": 1}, "vbpr", "vbpro")


def margin(path, last=False):
    """Phase margin (deg) and unity-gain frequency (Hz) of the loop gain in PATH, at its first
    crossing of one; with LAST, at its highest crossing, the phase read as its distance from -1
    there (for a loop whose gain at low frequency is not negative feedback)."""
    d = C.read_wrdata(path)
    f, t = d[:, 0], d[:, -2] + 1j * d[:, -1]
    if f[-1] < 9.9e9:
        raise C.BenchError(f"{path.name}: sweep ends at {f[-1]:.3g} Hz")
    mag, ph = np.abs(t), np.degrees(np.unwrap(np.angle(t)))
    ph -= 360 * round(ph[0] / 360)
    if mag[0] <= 1:
        raise C.BenchError(f"{path.name}: loop gain {mag[0]:.3g} at {f[0]:.3g} Hz, no crossing")
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0] + 1
    if not len(k):
        raise C.BenchError(f"{path.name}: loop gain above 1 to {f[-1]:.3g} Hz")
    k = k[-1] if last else k[0]
    a = np.log(mag[k - 1]) / (np.log(mag[k - 1]) - np.log(mag[k]))
    fu = np.exp(np.log(f[k - 1]) + a * (np.log(f[k]) - np.log(f[k - 1])))
    phase = ph[k - 1] + a * (ph[k] - ph[k - 1])
    if last:
        return 180 - abs((phase + 180) % 360 - 180), fu
    return 180 + phase, fu


# each loop: its deck, where it is opened, its bias states, and how its margin is read
LOOPS = {
    "servo": ("cp_servo.sp", SERVO_BREAK, ("idle",), False),
    "dummy": ("cp_dummy.sp", DUMMY_BREAK, ("idle", "up", "dn"), False),
    "gate": ("cp_gate.sp", GATE_BREAK, ("up",), True),
}
# bias states: the up and dn drivers' inputs, in vdd; with up on into vs the dn sink draws Icp from
# vdum, with dn on from vs the up source pushes Icp into it
STATES = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}
# from this temperature on, the kit's self-heating npn meets a NaN in the first iteration from any
# first guess and each operating point takes dynamic gmin stepping; the decks then start from vdum
# at vs alone, without which gmin and source stepping fail at ss_hot with one source held on
NODESET_MAX_TEMP = 100


def trims(c, code):
    return {f"t{k}": f"{b * c.vdd:g}" for k, b in zip((4, 3, 2, 1, 0), C.bits(code, 5))}


def loop_ops(c, rd, fr):
    """Node voltages of the loop decks' circuit, closed, at vs = FR vdd, each code and bias state:
    {(code, state): {node: volts}}, a later deck's first guess."""
    pct = int(fr * 100)
    rd = rd / f"loop_op_vs{pct}"
    lines = []
    for code in CODES:
        for st, (u, d) in STATES.items():
            lines.append(f"* code {code}, {st}")
            lines += [f"alter v{k} dc = {v}" for k, v in trims(c, code).items()]
            lines += [f"alter vua dc = {u * c.vdd:g}", f"alter vda dc = {d * c.vdd:g}", "op",
                      f"wrdata op_c{code}_{st}.dat all"]
    C.ngspice(deck("cp_loop_op.sp", **common(c), vs=f"{fr * c.vdd:g}", vs_pct=pct,
                   points="\n".join(lines)), rd, f"loop_op_vs{pct}")
    out = {}
    for code in CODES:
        for st in STATES:
            path = rd / f"op_c{code}_{st}.dat"
            with open(path) as fh:
                names = fh.readline().split()
            d = C.read_wrdata(path)
            if d.shape != (1, len(names)):
                raise C.BenchError(f"{path.name}: {len(names)} names, data {d.shape}")
            out[code, st] = {n: float(x) for n, x in zip(names, d[0]) if "#" not in n}
    return out


def nodesets(op, text, brk=None):
    """.nodeset lines of OP for a deck (TEXT) opened at BRK, whose joint and new node sit at the
    opened node's level; top-level nodes that the deck does not have are left out."""
    body = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith(("*", ".")))
    v = {n: x for n, x in op.items()
         if "." in n or re.search(rf"(?<![\w.]){re.escape(n)}(?![\w.])", body)}
    if brk:
        node, new = f"xcp.{brk[1]}", f"xcp.{brk[2]}"
        if node not in op:
            raise C.BenchError(f"{node} not in the loop decks' operating point")
        v[new] = v["xj"] = op[node]
    return "\n".join(f".nodeset v({n})={x:.9g}" for n, x in v.items())


def loop_point(c, rd, key, fr, code, ops):
    """Worst margin and lowest unity-gain frequency of loop KEY over its bias states at vs = FR
    vdd and CODE, each state a deck that starts from its operating point in OPS (loop_ops' future
    at FR, or None)."""
    name, brk, states, last = LOOPS[key]
    case = f"{key}_vs{int(fr * 100)}_c{code}"
    cells = opened(C.cells(LEAVES), *brk)
    res = []
    for st in states:
        run = f"{case}_{st}"
        f = common(c, cells)
        f.update(case=run, state=st, vs=f"{fr * c.vdd:g}", vs_pct=int(fr * 100), code=code,
                 ua=f"{STATES[st][0] * c.vdd:g}", da=f"{STATES[st][1] * c.vdd:g}",
                 nodeset=f".nodeset v(xcp.vdum)={fr * c.vdd:g}", **trims(c, code))
        if ops:
            f["nodeset"] = nodesets(ops.result()[code, st], deck(name, **f), brk)
        C.ngspice(deck(name, **f), rd / run, run)
        res.append(margin(rd / run / f"{run}.dat", last))
    return min(r[0] for r in res), min(r[1] for r in res)


def loop_figures(key, points):
    """KEY_pm_deg at each vs and code, the worst, and the lowest unity-gain frequency."""
    out = [(f"{key}_pm_deg_vs{int(fr * 100)}_c{code}", pm, "{:.1f}")
           for (fr, code), (pm, _) in points.items()]
    out.append((f"{key}_pm_deg", min(pm for pm, _ in points.values()), "{:.1f}"))
    out.append((f"{key}_ugf_mhz", min(fu for _, fu in points.values()) / 1e6, "{:.3g}"))
    return out


# a mismatch sample's operating points: measure, bias state, vs (trim code 16)
SAMPLE_OPS = (("dum_off", "idle", 0.5), ("up_vs50", "up", 0.5), ("dn_vs50", "dn", 0.5),
              ("dn_vs20", "dn", 0.2), ("up_vs20", "up", 0.2), ("up_vs80", "up", 0.8),
              ("dn_vs80", "dn", 0.8))
SAMPLE_EXPR = {"idle": "v(xcp.vdum) - v(vs)", "up": "i(vvs)", "dn": "-i(vvs)"}


def sample(c, rd, seed, ops):
    """One seed's sample at each of SAMPLE_OPS, a deck each from the nominal operating point in
    OPS (loop_ops' futures by vs, or None); the kit's mismatch sections draw in the netlist's order from the
    seed, so every deck of a seed holds the same sample."""
    rd = rd / f"seed{seed}"
    val = {}
    for meas, st, fr in SAMPLE_OPS:
        f = common(c)
        f.update(header=c.mismatch_header(seed), seed=seed, state=st, vs=f"{fr * c.vdd:g}",
                 vs_pct=int(fr * 100), ua=f"{STATES[st][0] * c.vdd:g}",
                 da=f"{STATES[st][1] * c.vdd:g}", meas=meas, expr=SAMPLE_EXPR[st], nodeset="")
        if ops:
            f["nodeset"] = nodesets(ops[fr].result()[16, st], deck("cp_mismatch.sp", **f))
        # a folder a seed, its runs one after another: ngspice reads the .spiceinit beside its deck
        val[meas] = C.meas(C.ngspice(deck("cp_mismatch.sp", **f), rd, meas), meas)
    out = {int(fr * 100): (val[f"up_vs{int(fr * 100)}"], val[f"dn_vs{int(fr * 100)}"])
           for fr in VS_FRACS}
    out["dum_off"] = val["dum_off"]
    return out


def mismatch_figures(res):
    """Random up/dn mismatch over the samples at each vs; the names at half vdd as before."""
    out = []
    for fr in VS_FRACS:
        pct = int(fr * 100)
        mm = [100 * (r[pct][0] - r[pct][1]) / (0.5 * (r[pct][0] + r[pct][1])) for r in res]
        tail = "" if pct == 50 else f"_vs{pct}"
        out.append((f"mismatch_sigma_pct{tail}", statistics.stdev(mm), "{:.3g}"))
        out.append((f"mismatch_mean_pct{tail}", statistics.mean(mm), "{:.3g}"))
    return out


def offset_figures(res, q_per_mv, icp):
    """The dummy node's random offset from vs (both sources idle, half vdd) over the samples, and
    its pulse-pair charge and static phase at 3 sigma by the offset run's slope."""
    sig = statistics.stdev(r["dum_off"] for r in res) * 1e3
    q3 = 3 * sig * abs(q_per_mv)
    return [("dummy_offset_sigma_mv", sig, "{:.3g}"), ("dummy_offset_q_3s_fc", q3 * 1e15, "{:.3g}"),
            ("dummy_offset_ps_3s", q3 / icp * 1e12, "{:.3g}")]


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
    td, start = find(c, rd)

    # every other run side by side, the longest first, each in a folder of its own (ngspice reads
    # the .spiceinit beside its deck); figures printed in a fixed order after
    with cf.ThreadPoolExecutor(JOBS) as ex:
        swing_job = ex.submit(swing, c, rd, td, start)
        pair_jobs = {fr: ex.submit(pair, c, rd / f"pair_vs{int(fr * 100)}", fr, td,
                                   0.5e-6 * (val[f"up_vs{int(fr * 100)}"] + val[f"dn_vs{int(fr * 100)}"]),
                                   0, start)
                     for fr in VS_FRACS}
        os_job = ex.submit(pair, c, rd / f"pair_vs50_os{OFFSET_MV}", 0.5, td,
                           0.5e-6 * (val["up_vs50"] + val["dn_vs50"]), OFFSET_MV, start)
        ops = ({fr: ex.submit(loop_ops, c, rd, fr) for fr in VS_FRACS}
               if c.temp < NODESET_MAX_TEMP else None)
        loop_jobs = {key: {(fr, code): ex.submit(loop_point, c, rd, key, fr, code, ops and ops[fr])
                           for fr in VS_FRACS for code in CODES} for key in LOOPS}
        # random mismatch from seeded samples, at tt only
        mc = C.rundir("cp", c, "mc") if c.name == "tt" else None
        mc_jobs = [ex.submit(sample, c, mc, s, ops) for s in SEEDS] if mc else []
        qs = {}
        for fr, job in pair_jobs.items():
            q, wu, wd, align = job.result()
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
        for fr in VS_FRACS:
            C.figure(f"pair_q_fc_vs{int(fr * 100)}", qs[fr] * 1e15)
        dev = max(qs[0.2] - qs[0.5], qs[0.8] - qs[0.5], key=abs)
        C.figure("pair_q_dev_fc", abs(dev) * 1e15)
        C.figure("pair_q_dev_ps", dev / (icp * 1e-6) * 1e12)
        q_per_mv = (os_job.result()[0] - qs[0.5]) / OFFSET_MV
        C.figure("pair_q_fc_per_mv", q_per_mv * 1e15)
        for key, jobs in loop_jobs.items():
            for item in loop_figures(key, {p: j.result() for p, j in jobs.items()}):
                C.figure(*item)
        for item in swing_job.result():
            C.figure(*item)
        if mc_jobs:
            res = [j.result() for j in mc_jobs]
            for item in mismatch_figures(res) + offset_figures(res, q_per_mv, icp * 1e-6):
                C.figure(*item)


if __name__ == "__main__":
    C.main("cp", run)
