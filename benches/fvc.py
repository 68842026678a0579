#!/usr/bin/env python3
"""Bench fvc: the frequency-to-voltage converter and its servo at one corner (DR-3, R-1, R-11)."""
import concurrent.futures as cf
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C

HERE = Path(__file__).resolve().parent
FREF = 125e6
FDIV = (120e6, 125e6, 130e6)
TR = 50e-12
IFVC16 = 1.48e-6        # ifvc at trim code 16, Icp 74 uA / 50
IFVC10 = 1.0e-6         # at code 10, Icp 50 uA / 50
WIN = 12                # periods averaged
BAND = 0.5e-3           # recovery band on vo
SETTLED = 8             # samples that end a recovery
SETTLED_SPAN = 0.25e-3  # their span, at most half the band
T_REC = 1000e-9         # a recovery
T_STEP = T_REC + 1.2e-9 # trim step or run's rise, just after a ref edge
T_RUN = 480e-9          # run high until settled
T_TT = 105.2e-9         # tt run for the held vsrv: run rises after 13 reference periods
T_MEAS = 140e-9         # balance runs


def deck(name, **fields):
    return (HERE / name).read_text().format(**fields)


def common(c, case):
    return dict(case=case, tag=c.tag, header=c.header_text, cells=C.cells(["fvc"]), vdd=f"{c.vdd:g}",
                vhalf=f"{0.5 * c.vdd:g}", i_from=f"{IFVC16:g}")


def sampled(path, tstop):
    """Times, and vo, vsrv and vr 1 ns before each ref rising edge, at the phase of a run's start,
    so the in-cycle ripple drops out."""
    d = C.read_wrdata(path)
    if d.shape[1] < 4:
        raise C.BenchError(f"{path}: expected time, vo, vsrv and vr columns")
    t = d[:, 0]
    C.reached(t, tstop, path.name)
    ts = np.arange(int(t[-1] * FREF + 1e-6) + 1) / FREF
    return ts, *(np.interp(ts, t, d[:, k]) for k in (1, 2, 3))


def settling(ts, vo, vsrv, vr, t0, t1, case):
    """Samples between T0 and T1: settled vo, vsrv and vr (means of the last SETTLED), and the time
    from T0 to the first sample from which vo stays within BAND of its settled value."""
    k = np.nonzero((ts > t0) & (ts < t1))[0]
    v_end = float(np.mean(vo[k[-SETTLED:]]))
    late = k[np.abs(vo[k] - v_end) > BAND]
    first_in = min(late[-1] + 1, k[-1]) if len(late) else k[0]
    span = float(np.ptp(vo[k[-SETTLED:]]))
    return dict(vo=v_end, vsrv=float(np.mean(vsrv[k[-SETTLED:]])),
                vr=float(np.mean(vr[k[-SETTLED:]])), t_rec=ts[first_in] - t0,
                unsettled=None if span <= SETTLED_SPAN else
                f"{case}: vo not settled by {t1 * 1e9:g} ns (last {SETTLED} samples span {span * 1e3:.3f} mV)")


def recover(c, rd, case, vo_start, tstop, t_trim=None, t_run=None):
    """One run from vo = VO_START with run low: the recovery from the start, then the settling
    after the trim step at T_TRIM or with run high from T_RUN. i_off is the mean current into vs
    over the WIN reference periods before that event (or the stop), i_end over the last WIN."""
    t_event = t_trim or t_run
    t2 = (t_event or tstop) - 1.2e-9
    never = f"{tstop + 1e-9:.6g}"
    f = common(c, case)
    f.update(vo_start=f"{vo_start:.6g}", tstop=f"{tstop:.6g}", t1=f"{t2 - WIN / FREF:.6g}",
             t2=f"{t2:.6g}", t3=f"{tstop - 1.2e-9 - WIN / FREF:.6g}", t4=f"{tstop - 1.2e-9:.6g}",
             i_to=f"{IFVC10 if t_trim else IFVC16:g}",
             t_trim=f"{t_trim:.6g}" if t_trim else never, t_run=f"{t_run:.6g}" if t_run else never)
    f["t_trim_end"] = f"{float(f['t_trim']) + 1e-9:.6g}"
    f["t_run_end"] = f"{float(f['t_run']) + TR:.6g}"
    log = C.ngspice(deck("fvc_recover.sp", **f), rd, case)
    ts, vo, vsrv, vr = sampled(rd / f"{case}.dat", tstop)
    first = settling(ts, vo, vsrv, vr, 0.0, t_event or tstop + 1e-9, case)
    first["i_off"] = C.meas(log, "i_off")
    if not t_event:
        return first
    second = settling(ts, vo, vsrv, vr, t_event, tstop + 1e-9,
                      case + (" after the trim step" if t_trim else " with run high"))
    second["i_end"] = C.meas(log, "i_end")
    return first, second


def tt_corner():
    """The tt corner's header, also under signoff (for the open case's held servo node)."""
    t = object.__new__(C.Corner)
    tab = C.corners()["tt"]
    t.name, t.temp, t.vdd, t.vcc = "tt", float(tab["temp"]), float(tab["vdd"]), float(tab["params"]["vcc"])
    t.header_text = t._header(tab)
    t.dir = None
    return t


def balance(c, rd, case, fdiv, start, vhold=None):
    """Run high from the settled servo (vo and vr of START): mean current into vs over WIN div
    periods, the one-shot's width and the end state. With VHOLD the sinks' gate is held there."""
    t2 = T_MEAS - 1e-9
    f = common(c, case)
    hold = ("* servo free" if vhold is None else f"Vhold x1.vsrv 0 {vhold:.6g}")
    f.update(vo_start=f"{start['vo']:.6g}", vr_start=f"{start['vr']:.6g}", tstop=f"{T_MEAS:.6g}",
             t1=f"{t2 - WIN / fdiv:.6g}", t2=f"{t2:.6g}", div_high=f"{0.5 / fdiv - TR:.6g}",
             div_period=f"{1 / fdiv:.6g}", hold=hold)
    log = C.ngspice(deck("fvc_balance.sp", **f), rd, case)
    ts, vo, vsrv, vr = sampled(rd / f"{case}.dat", T_MEAS)
    if vhold is not None:
        d = C.read_wrdata(rd / f"{case}.dat")
        if np.max(np.abs(d[:, 2] - vhold)) > 1e-6:
            raise C.BenchError(f"{case}: vsrv not held at {vhold:.4f} V (the source did not reach the node)")
    return dict(i=C.meas(log, "i_vs"), tpi=C.meas(log, "tpi"), vo=vo[-1], vr=vr[-1], vsrv=vsrv[-1])


def zero(fs, cur, key):
    """Least-squares line through (fdiv, mean current) and its zero."""
    n = len(fs)
    mf, mi = sum(fs) / n, sum(cur) / n
    b = sum((f - mf) * (x - mi) for f, x in zip(fs, cur)) / sum((f - mf) ** 2 for f in fs)
    if b >= 0:
        raise C.BenchError(f"fvc {key}: net current does not fall with fdiv: {cur}")
    return mf - mi / b


def run(c):
    rd = C.rundir("fvc", c)
    # independent runs side by side, one ngspice thread each
    with cf.ThreadPoolExecutor(max_workers=3) as ex:
        # run low: from vss, then the trim step; from vdd, then run high
        j_low = ex.submit(recover, c, rd, "recover_low", 0.0, 2 * T_REC, t_trim=T_STEP)
        high, on = recover(c, rd, "recover_high", c.vdd, T_STEP + T_RUN, t_run=T_STEP)
        # run high from the settled servo
        j_srv = {f: ex.submit(balance, c, rd, f"servo_{f / 1e6:g}", f, on) for f in FDIV}
        tt = on if c.name == "tt" else recover(tt_corner(), rd, "tt_settle", on["vo"], T_TT + T_RUN,
                                               t_run=T_TT)[1]
        # open: vsrv held at its tt value
        j_opn = {f: ex.submit(balance, c, rd, f"open_{f / 1e6:g}", f, on, vhold=tt["vsrv"]) for f in FDIV}
        low, trim = j_low.result()
        srv = {f: j.result() for f, j in j_srv.items()}
        opn = {f: j.result() for f, j in j_opn.items()}
    # at 125 MHz the settled run high, as in lock
    i_srv = [on["i_end"] if f == FREF else srv[f]["i"] for f in FDIV]
    s125 = srv[FREF]
    # recovery to 0.5 mV, sampled before each ref edge
    C.figure("recover_low_ns", low["t_rec"] * 1e9)
    C.figure("recover_high_ns", high["t_rec"] * 1e9)
    C.figure("recover_trim_ns", trim["t_rec"] * 1e9)
    C.figure("trim_shift_mv", (trim["vo"] - low["vo"]) * 1e3)
    # current into vs with run low, signed, the larger of the two runs
    C.figure("run_off_leak_fa", max(low["i_off"], high["i_off"], key=abs) * 1e15)
    # settled vo moved by run's rise
    C.figure("run_shift_mv", (on["vo"] - high["vo"]) * 1e3)
    # zero of the mean current into vs over 120, 125 and 130 MHz
    C.figure("balance_mhz_servo", zero(FDIV, i_srv, "servo") / 1e6)
    C.figure("balance_mhz_open", zero(FDIV, [opn[f]["i"] for f in FDIV], "open") / 1e6)
    # at 125 MHz: tpi, and Isink and net charge as in lock
    C.figure("tpi_ns", s125["tpi"] * 1e9)
    C.figure("isink_ua", (IFVC16 - on["i_end"]) / (s125["tpi"] * FREF) * 1e6)
    C.figure("q_net_fc_125", on["i_end"] / FREF * 1e15)
    # settled state 1 ns before a ref edge, for the loop's .ic
    C.figure("vo_v", on["vo"])
    C.figure("vr_v", on["vr"])
    C.figure("vsrv_v", on["vsrv"])
    C.figure("vsrv_tt_v", tt["vsrv"])
    bad = [r["unsettled"] for r in (low, trim, high, on, tt) if r["unsettled"]]
    if bad:
        raise C.BenchError("; ".join(bad))


if __name__ == "__main__":
    C.main("fvc", run)
