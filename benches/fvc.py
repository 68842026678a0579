#!/usr/bin/env python3
"""Bench fvc: the frequency-to-voltage converter and its servo at one corner (DR-3, R-1, R-9, R-11)."""
import concurrent.futures as cf
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C
import cp  # noqa: E402
from loop import NODESET, START  # noqa: E402

HERE = Path(__file__).resolve().parent
LEAVES = ["bias_gen", "cp", "ref_rx", "cml2cmos", "tspc_div23", "dlf_phase", "dlf", "fvc"]
SERVO_LEAVES = ["bias_gen", "cp", "fvc"]
FREF = 125e6
TREF = 1 / FREF
FDIV = (120e6, 125e6, 130e6)
M = 7
TD = 1e-9               # first ref edge at the source
TR = 50e-12             # sequencer and trim edges
WIN = 12                # periods averaged
BAND = 0.5e-3           # recovery band on vo
SETTLED = 8             # samples that end a recovery
SETTLED_SPAN = 0.25e-3  # their span, at most half the band
# Windows in reference periods. A recovery longer than its window ends unsettled and fails the
# bench, so a window bounds the run's cost, never a check's limit. Some are set a corner, each
# some 8 samples past its settling there.
N_ALIGN = 3             # the divider's run
N_RAIL = {"tt": 56, "ss_hot": 72, "ff_cold": 80}    # from a rail (limit 1024 ns); vo wanders
                                                    # by 0.3 mV over some 30 periods at ff_cold
N_TRIM = 64             # after the trim step (limit 512 ns)
N_VHI = {"tt": 32, "ss_hot": 40, "ff_cold": 32}     # at vhi before the vsel step, from VHI: the
                                                    # op's kick of some 4 mV settles in 20 to 30
N_VSEL = {"tt": 96, "ss_hot": 124, "ff_cold": 80}   # after the vsel step, vs itself settling on
                                                    # the vpre buffer for 340 to 740 ns
N_RUN = 80              # run high, from the loop's start (vs and vo settle together on the filter,
                        # with a tail of some 300 ns)
N_MEAS = 18             # balance runs
# vo and vr settled at vhi with run low, this bench's own (the vsel case's means before the step,
# after 48 periods from about there; tt at commit a9d9e43, ss_hot and ff_cold at 4c1dfdc): the vsel
# case starts there, the loop's start being 60 to 100 mV away in vo and up to 9 mV in vr
VHI = {"tt": (0.5753, 0.80234), "ss_hot": (0.6026, 0.77477), "ff_cold": (0.5696, 0.82576)}
WORKERS = 2             # ngspice runs at a time
VS_FRACS = (0.2, 0.5, 0.8)  # servo loop gain
LEAD = 2e-9             # div's recorded period starts this long before its rising edge
# A replayed point is a breakpoint of the run: keep those the waveform needs to 2 mV.
PWL_TOL = 2e-3

CHAIN = """* bench: the second cml_div2's outputs, 880 ohm (its load rppd) behind a 300 mV swing a side,
* at 7 fdiv into cml2cmos and divm at M = 7
Vckp ckp_s 0 SIN({vcm} 0.15 {fclk:.9g} 0 0 0)
Vckn ckn_s 0 SIN({vcm} 0.15 {fclk:.9g} 0 0 180)
Rckp ckp_s ckp 880
Rckn ckn_s ckn 880
xc2c ckp ckn clk vcc vdd 0 cml2cmos
xdiv clk vdd vdd div vdd 0 divm"""

# Only the divider's run has it: 100 M on vs draws 6 nA, and more through the main source's
# floating node, against the 0.2 nA allowed into vs with run low.
SHUNT = """* bench: a shunt of 100 M on every node, as in the lock benches (cml2cmos's latch and divm need it)
.options rshunt=1e8"""

# The replayed runs only: the divider's run stays on Sparse, since KLU moves div's recorded falling
# edge by 0.35 ps there, and with it the leakage figure by 12 pA.
KLU = """* bench: KLU, the same figures as Sparse at some 4 % less CPU
.options klu"""

REPLAY = """* bench: div as divm's output behind cml2cmos at M = 7, recorded over one period in this bench's
* divider run at {mhz:g} MHz with the same loads, repeated, its rising edge on ref's at the pins
Vdiv div 0 PWL({points}) r=0"""


def deck_text(c, case, div, shunt=False, td_ref=TD, vo_start=None, vr_start=None,
              tstop=N_MEAS * TREF, t_run=None, t_trim=None, t_vsel=None, win=(0.0, 0.0), fdiv=FREF,
              vhold=None):
    """The bench deck for CASE with the div stimulus DIV. Events at T_RUN, T_TRIM and T_VSEL (vpre
    from vhi to vmid; without it vpre is vmid throughout); WIN is the end of the window before the
    event (i_off) and of the run's last window (i_end, i_fvc)."""
    never = tstop + 1e-9
    t_run = never if t_run is None else t_run
    t_trim = never if t_trim is None else t_trim
    vsel1 = 0.0 if t_vsel is None else c.vdd
    t_vsel = never if t_vsel is None else t_vsel
    t2, t4 = win
    f = dict(case=case, tag=c.tag, header=c.header_text, cells=C.cells(LEAVES),
             stdcells=C.STDCELLS, root=C.ROOT, vdd=f"{c.vdd:g}", vcc=f"{c.vcc:g}",
             vhalf=f"{0.5 * c.vdd:g}", div=div, shunt=SHUNT if shunt else "",
             solver="" if shunt else KLU,
             nodeset="\n".join(f".nodeset v(xbias.{n})={v:g}" for n, v in NODESET[c.name].items()),
             td_ref=f"{td_ref:.6g}", t_run=f"{t_run:.6g}", t_run_end=f"{t_run + TR:.6g}",
             t_trim=f"{t_trim:.6g}", t_trim_end=f"{t_trim + TR:.6g}",
             vsel1=f"{vsel1:g}", t_vsel=f"{t_vsel:.6g}", t_vsel_end=f"{t_vsel + TR:.6g}",
             vo_start=f"{0.5 * c.vdd if vo_start is None else vo_start:.6g}",
             vr_start=f"{0.5 * c.vdd if vr_start is None else vr_start:.6g}",
             hold="* servo free" if vhold is None else f"Vhold x1.vsrv 0 {vhold:.6g}",
             tstop=f"{tstop:.6g}", tmax="50p",
             t1=f"{max(t2 - WIN * TREF, 0):.6g}", t2=f"{t2:.6g}",
             t3=f"{max(t4 - WIN / fdiv, 0):.6g}", t4=f"{t4:.6g}")
    return (HERE / "fvc.sp").read_text().format(**f)


def columns(rd, case, tstop):
    """Time and the written vectors: vo, vsrv, vr, vs, pd and div."""
    d = C.read_wrdata(rd / f"{case}.dat")
    if d.shape[1] < 7:
        raise C.BenchError(f"{case}: expected time, vo, vsrv, vr, vs, pd and div columns")
    C.reached(d[:, 0], tstop, f"{case}.dat")
    return d


def crossings(t, v, level):
    """Times where V crosses LEVEL, and whether each is rising."""
    e = np.nonzero((v[1:] > level) != (v[:-1] > level))[0]
    return t[e] + (level - v[e]) * (t[e + 1] - t[e]) / (v[e + 1] - v[e]), v[e + 1] > level


def record(c, rd, fdiv):
    """Divider run: cml2cmos and divm on transistors at 7 fdiv. Returns div's last whole period
    from LEAD before a rising edge, as times from 0 and levels, and ref's delay to the fvc's pin."""
    case = f"divider_{fdiv / 1e6:g}"
    tstop = N_ALIGN * TREF
    div = CHAIN.format(vcm=f"{c.vcc - 0.17:g}", fclk=M * fdiv)
    log = C.ngspice(deck_text(c, case, div, shunt=True, tstop=tstop, win=(tstop, tstop), fdiv=fdiv),
                    rd, case)
    d = columns(rd, case, tstop)
    t, v = d[:, 0], d[:, 6]
    at, rising = crossings(t, v, 0.5 * c.vdd)
    starts = [x - LEAD for x, r in zip(at, rising) if r and x - LEAD + 1 / fdiv <= t[-1] and x > LEAD]
    if len(starts) < 2:
        raise C.BenchError(f"{case}: fewer than two whole div periods")
    t0 = starts[-1]
    k = np.nonzero((t > t0) & (t < t0 + 1 / fdiv))[0]
    ts = np.concatenate(([0.0], t[k] - t0, [1 / fdiv]))
    v0 = float(np.interp(t0, t, v))
    vs = np.concatenate(([v0], v[k], [v0]))
    k = simplify(ts, vs, PWL_TOL)
    return ts[k], vs[k], C.meas(log, "t_ref") % TREF


def simplify(t, v, tol):
    """Indices of a polyline through (T, V) that stays within TOL of every point."""
    keep = {0, len(t) - 1}
    stack = [(0, len(t) - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        line = v[a] + (v[b] - v[a]) * (t[a + 1:b] - t[a]) / (t[b] - t[a])
        k = int(np.argmax(np.abs(v[a + 1:b] - line))) + a + 1
        if abs(v[k] - line[k - a - 1]) > tol:
            keep.add(k)
            stack += [(a, k), (k, b)]
    return sorted(keep)


def replay(rec, fdiv, t_edge):
    """The PWL source of a recorded period REC at FDIV, its first rising edge at T_EDGE."""
    ts, vs, _ = rec
    start = t_edge - LEAD
    pts = " ".join(f"{x:.5e} {y:.5g}" for x, y in zip(ts, vs))
    return REPLAY.format(mhz=fdiv / 1e6, points=pts).replace(") r=0", f") r=0 td={start:.6g}")


def sampled(d, td):
    """Times, and vo, vsrv, vr and vs 1 ns before each ref rising edge at the source, so the
    in-cycle ripple drops out."""
    t = d[:, 0]
    ts = td - 1e-9 + np.arange(int((t[-1] - td + 1e-9) * FREF + 1e-6) + 1) / FREF
    return ts, *(np.interp(ts, t, d[:, k]) for k in (1, 2, 3, 4))


def width(d, t0, t1, vhalf):
    """Width of the last whole pulse of pd between T0 and T1."""
    k = np.nonzero((d[:, 0] >= t0) & (d[:, 0] <= t1))[0]
    at, rising = crossings(d[k, 0], d[k, 5], vhalf)
    whole = [i for i in range(1, len(at)) if rising[i - 1] and not rising[i]]
    if not whole:
        raise C.BenchError("no whole pulse of pd in the window")
    return at[whole[-1]] - at[whole[-1] - 1]


def settling(ts, vo, vsrv, vr, vs, t0, t1, case):
    """Samples between T0 and T1: settled vo, vsrv, vr and vs (means of the last SETTLED), and the
    time from T0 to the first sample from which vo (t_rec), and vs (t_vs), stays within BAND of its
    settled value."""
    k = np.nonzero((ts > t0) & (ts < t1))[0]
    last = k[-SETTLED:]
    v_end = float(np.mean(vo[last]))
    late = k[np.abs(vo[k] - v_end) > BAND]
    first_in = min(late[-1] + 1, k[-1]) if len(late) else k[0]
    span = float(np.ptp(vo[last]))
    vs_end = float(np.mean(vs[last]))
    late_vs = k[np.abs(vs[k] - vs_end) > BAND]
    vs_in = min(late_vs[-1] + 1, k[-1]) if len(late_vs) else k[0]
    return dict(vo=v_end, vsrv=float(np.mean(vsrv[last])), vr=float(np.mean(vr[last])),
                vs=vs_end, t_rec=ts[first_in] - t0, t_vs=ts[vs_in] - t0,
                unsettled=None if span <= SETTLED_SPAN else
                f"{case}: vo not settled by {t1 * 1e9:g} ns (last {SETTLED} samples span {span * 1e3:.3f} mV)")


def servo_run(c, rd, rec, case, vo_start, n_first, n_second=0, event=None, vr_start=None):
    """Run low from vo = VO_START for N_FIRST periods, then EVENT ("trim": the pump's trim code 16
    to 10; "vsel": vpre from vhi to vmid; "run": run high as preset falls), 0.2 ns after a ref edge,
    for N_SECOND periods. i_off is the mean current into vs over the WIN reference periods before
    the event, i_end and i_fvc over the last WIN."""
    t_ref = rec[2]
    t_event = TD + n_first * TREF + 0.2e-9
    tstop = TD + (n_first + n_second) * TREF + 0.2e-9
    win = (TD + n_first * TREF, TD + (n_first + n_second) * TREF)
    text = deck_text(c, case, replay(rec, FREF, t_ref + TREF), vo_start=vo_start, vr_start=vr_start,
                     tstop=tstop, t_run=t_event if event == "run" else None,
                     t_trim=t_event if event == "trim" else None,
                     t_vsel=t_event if event == "vsel" else None, win=win)
    log = C.ngspice(text, rd, case)
    d = columns(rd, case, tstop)
    ts, *v = sampled(d, TD)
    out = []
    if n_first:
        first = settling(ts, *v, 0.0, t_event - 1.2e-9, case)
        first["i_off"] = C.meas(log, "i_off")
        out.append(first)
    if n_second:
        after = {"trim": "the trim step", "vsel": "the vsel step"}.get(event, "run rose")
        second = settling(ts, *v, t_event, tstop, f"{case} after {after}")
        second.update(i_end=C.meas(log, "i_end"), i_fvc=C.meas(log, "i_fvc"))
        if event == "run":
            second["tpi"] = width(d, win[1] - 2 * TREF, win[1], 0.5 * c.vdd)
        out.append(second)
    return out


def balance(c, rd, rec, case, fdiv, start, vhold=None):
    """Run high and the filter released just after the first ref edge, from the settled servo (vo
    and vr of START): mean current into vs over WIN div periods. With VHOLD the sinks' gate is held."""
    t_ref = rec[2]
    t4 = TD + N_MEAS * TREF - 1e-9
    text = deck_text(c, case, replay(rec, fdiv, t_ref + TREF), vo_start=start["vo"],
                     vr_start=start["vr"], tstop=t4 + 0.1e-9, t_run=TD + 0.2e-9, win=(t4, t4),
                     fdiv=fdiv, vhold=vhold)
    log = C.ngspice(text, rd, case)
    d = columns(rd, case, t4 + 0.1e-9)
    if vhold is not None and np.max(np.abs(d[:, 2] - vhold)) > 1e-6:
        raise C.BenchError(f"{case}: vsrv not held at {vhold:.4f} V (the source did not reach the node)")
    return C.meas(log, "i_end")


def zero(fs, cur, key):
    """Least-squares line through (fdiv, mean current) and its zero."""
    n = len(fs)
    mf, mi = sum(fs) / n, sum(cur) / n
    b = sum((f - mf) * (x - mi) for f, x in zip(fs, cur)) / sum((f - mf) ** 2 for f in fs)
    if b >= 0:
        raise C.BenchError(f"fvc {key}: net current does not fall with fdiv: {cur}")
    return mf - mi / b


def servo_loop(c, rd, on):
    """Phase margin (deg) and crossing (Hz) of the servo's loop gain at each vs of VS_FRACS, about
    the lock's operating point ON. The sinks' fraction d of a period comes from a run with vsrv and
    vr held at ON's values; the loop gain, found with both sinks on, is scaled by d and delayed by
    half a period, as a charge taken once a period is."""
    cells = cp.opened(C.cells(SERVO_LEAVES), {"XMPC": 2}, "vo", "voi", "fvc")
    cells = cp.opened(cells, {"XMPS2": 1}, "vr", "vrsrc", "fvc")
    f = dict(tag=c.tag, header=c.header_text, cells=cells, vdd=f"{c.vdd:g}", vcc=f"{c.vcc:g}",
             vo=f"{on['vo']:.5g}", vsrv=f"{on['vsrv']:.5g}",
             **{f"vs{int(fr * 100)}": f"{fr * c.vdd:g}" for fr in VS_FRACS})
    text = (HERE / "fvc_servo.sp").read_text()
    log = C.ngspice(text.format(**f, case="servo_hold", vs=f"{on['vs']:.5g}", f_bal=0.0, ac=0,
                                hold=f"Vhs x1.vsrv 0 {on['vsrv']:.6g}\nVrh x1.vr 0 {on['vr']:.6g}",
                                print_hold="i(vrh)"), rd, "servo_hold")
    i_src = C.meas(log, "i_src")
    duty = i_src / (i_src - C.meas(log, "i(vrh)"))
    if not 0 < duty < 1:
        raise C.BenchError(f"servo_hold: sink duty {duty:.4g} from the held run")
    C.ngspice(text.format(**f, case="servo", vs=f["vs50"], f_bal=1 / duty - 1, ac=1, hold="",
                          print_hold=""), rd, "servo")
    out = {}
    for fr in VS_FRACS:
        d = C.read_wrdata(rd / f"servo_vs{int(fr * 100)}.dat")
        gain = (d[:, 1] + 1j * d[:, 2]) * duty * np.exp(-1j * np.pi * d[:, 0] * TREF)
        path = rd / f"servo_vs{int(fr * 100)}_avg.dat"
        np.savetxt(path, np.column_stack([d[:, 0], gain.real, gain.imag]), header="frequency tr ti",
                   comments="")
        out[fr] = cp.margin(path)
        if out[fr][1] > FREF / 10:
            raise C.BenchError(f"servo at vs {fr:g} vdd: crossing at {out[fr][1] / 1e6:.3g} MHz, "
                               "too near fref for the averaged loop gain")
    return duty, out


def run(c):
    rd = C.rundir("fvc", c)
    start = START[c.name]
    # the open case holds vsrv at tt's: this run's own vsrv_v at tt, and elsewhere the loop's start
    # table's tt value (0.4303 V, where this bench now reads 0.4232 V at tt)
    vsrv_tt = START["tt"]["vsrv"]
    n_rail = N_RAIL.get(c.name, max(N_RAIL.values()))
    n_vhi = N_VHI.get(c.name, max(N_VHI.values()))
    n_vsel = N_VSEL.get(c.name, max(N_VSEL.values()))
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        j_rec = {f: ex.submit(record, c, rd, f) for f in (FREF, *(f for f in FDIV if f != FREF))}
        rec = j_rec[FREF].result()
        # run high from the loop's start
        j_on = ex.submit(servo_run, c, rd, rec, "run_high", start["vo"], 0, N_RUN, "run",
                         vr_start=0.5 * c.vdd + start["vr_off"])
        # run low at vhi, then vpre back to vmid: vs steps by -0.2 V
        j_vsel = ex.submit(servo_run, c, rd, rec, "vsel", VHI[c.name][0], n_vhi, n_vsel, "vsel",
                           vr_start=VHI[c.name][1])
        # run low from vss, then the trim step; run low from vdd
        j_trim = ex.submit(servo_run, c, rd, rec, "recover_low", 0.0, n_rail, N_TRIM, "trim")
        j_high = ex.submit(servo_run, c, rd, rec, "recover_high", c.vdd, n_rail)
        (on,) = j_on.result()
        j_srv = {f: ex.submit(balance, c, rd, j_rec[f].result(), f"servo_{f / 1e6:g}", f, on)
                 for f in FDIV if f != FREF}
        j_opn = {f: ex.submit(balance, c, rd, j_rec[f].result(), f"open_{f / 1e6:g}", f, on,
                              vhold=on["vsrv"] if c.name == "tt" else vsrv_tt) for f in FDIV}
        j_loop = ex.submit(servo_loop, c, rd, on)
        low, trim = j_trim.result()
        (high,) = j_high.result()
        vhi, vsel = j_vsel.result()
        i_srv = [on["i_end"] if f == FREF else j_srv[f].result() for f in FDIV]
        i_opn = [j_opn[f].result() for f in FDIV]
        duty, loop = j_loop.result()
    # recovery to 0.5 mV, sampled before each ref edge
    C.figure("recover_low_ns", low["t_rec"] * 1e9)
    C.figure("recover_high_ns", high["t_rec"] * 1e9)
    C.figure("recover_trim_ns", trim["t_rec"] * 1e9)
    C.figure("trim_shift_mv", (trim["vo"] - low["vo"]) * 1e3)
    C.figure("ifvc_trim_ua", trim["i_fvc"] * 1e6)
    C.figure("recover_vsel_ns", vsel["t_rec"] * 1e9)
    C.figure("vsel_shift_mv", (vsel["vo"] - vhi["vo"]) * 1e3)
    C.figure("vsel_vs_step_mv", (vsel["vs"] - vhi["vs"]) * 1e3)
    C.figure("vsel_vs_ns", vsel["t_vs"] * 1e9)
    # current into vs with run low, signed, the larger of the settled runs from either rail
    C.figure("run_off_leak_fa", max(low["i_off"], high["i_off"], key=abs) * 1e15)
    # settled vo moved by run's rise
    C.figure("run_shift_mv", (on["vo"] - low["vo"]) * 1e3)
    # zero of the mean current into vs over 120, 125 and 130 MHz
    C.figure("balance_mhz_servo", zero(FDIV, i_srv, "servo") / 1e6)
    C.figure("balance_mhz_open", zero(FDIV, i_opn, "open") / 1e6)
    # at 125 MHz as in lock: tpi, ifvc, Isink and net charge
    C.figure("tpi_ns", on["tpi"] * 1e9)
    C.figure("ifvc_ua", on["i_fvc"] * 1e6)
    C.figure("isink_ua", (on["i_fvc"] - on["i_end"]) / (on["tpi"] * FREF) * 1e6)
    C.figure("q_net_fc_125", on["i_end"] / FREF * 1e15)
    # servo loop gain, opened at MPC's gate about the lock's vsrv
    C.figure("servo_duty", duty)
    for fr, (pm, fu) in loop.items():
        C.figure(f"servo_pm_deg_vs{int(fr * 100)}", pm, "{:.1f}")
        C.figure(f"servo_ugf_mhz_vs{int(fr * 100)}", fu / 1e6, "{:.3g}")
    worst = min(loop, key=lambda fr: loop[fr][0])
    C.figure("servo_pm_deg", loop[worst][0], "{:.1f}")
    C.figure("servo_ugf_mhz", loop[worst][1] / 1e6, "{:.3g}")
    # settled state 1 ns before a ref edge with run high, for the loop's start
    C.figure("vo_v", on["vo"])
    C.figure("vr_v", on["vr"])
    C.figure("vs_v", on["vs"])
    C.figure("vr_off_v", on["vr"] - on["vs"])
    C.figure("vsrv_v", on["vsrv"])
    C.figure("vsrv_held_v", on["vsrv"] if c.name == "tt" else vsrv_tt)
    bad = [r["unsettled"] for r in (low, high, trim, vhi, vsel, on) if r["unsettled"]]
    if bad:
        raise C.BenchError("; ".join(bad))


if __name__ == "__main__":
    C.main("fvc", run)
