#!/usr/bin/env python3
"""Bench fvc (design review DR-3): the frequency-to-voltage converter at one corner.

ifvc from an ideal 1.5 uA source (Icp 75 uA / 50), ref at 125 MHz, vs held at vdd/2 by a voltage
source, en high. Prints:
  balance_mhz_servo  div frequency at which the net charge into vs per reference period is zero, with
                     the replica servo: mean current into vs at div = 120, 125 and 130 MHz, interpolated
  balance_mhz_open   the same with the servo node (the sinks' gate vsrv) held at its tt value
  tpi_ns             width of the div one-shot at half vdd
  isink_ua           Isink = (ifvc - mean current) / (tpi fdiv) at div = 125 MHz, servo on
  q_net_fc_125       net charge into vs per reference period at div = 125 MHz, servo on
  vo_v, vsrv_v       the servo integrator's output and the sinks' gate, settled, sampled just before
                     a ref edge (for the loop's .ic: give the fvc instance vo = vo_v and vr = vs;
                     vsrv follows vo in the operating point); vsrv_tt_v the tt value held for _open
  settle_ns          time for vo, sampled once a reference cycle, to come within 0.5 mV (about 1% of
                     Isink) of its settled value, from vo = 0.60 V (settle_from_mv away)
Each mean current is taken over 12 div periods of a run started settled (.ic on vo and vr), one
instance a run.
"""
import re
import sys

import numpy as np
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C

IFVC = 1.5e-6
FREF = 125e6
FDIV = (120e6, 125e6, 130e6)
TR = 50e-12       # logic edges
MAXSTEP = "50p"
WIN = 12          # div periods averaged
VO_START = 0.60   # servo integrator output at the start of the settling run, V
T_SETTLE = 600e-9
T_MEAS = 140e-9


def fvc_text():
    """The fvc subcircuit, and a copy fvc_open whose servo node vsrv is brought out as a port."""
    net = C.cells(["fvc"])
    m = re.search(r"^\.subckt fvc .*?^\.ends", net, re.M | re.S | re.I)
    if not m:
        raise C.BenchError("no .subckt fvc in the netlist")
    sub = m.group(0)
    if not re.search(r"\bvsrv\b", sub):
        raise C.BenchError("fvc has no node vsrv to hold")
    opn = re.sub(r"^\.subckt fvc ", ".subckt fvc_open vhold ", sub, count=1, flags=re.M | re.I)
    opn = re.sub(r"^\.ends", "Vhold vsrv vhold 0\n.ends", opn, flags=re.M | re.I)
    return net + "\n" + opn + "\n"


def pulse(c, f, delay="1n"):
    per = 1.0 / f
    return f"PULSE(0 {c.vdd} {delay} {TR} {TR} {per / 2 - TR} {per})"


def inst(c, name, f, vhold=None, ic_vo=None):
    """One fvc with its own div, ifvc and vs sources; ref and en are shared."""
    lines = [f"Vdiv_{name} dv_{name} 0 {pulse(c, f)}",
             f"Iif_{name} vdd if_{name} {IFVC}",
             f"Vs_{name} s_{name} 0 {0.5 * c.vdd}"]
    if vhold is None:
        lines.append(f"X{name} dv_{name} ref if_{name} en s_{name} vdd 0 fvc")
    else:
        lines.append(f"X{name} {vhold} dv_{name} ref if_{name} en s_{name} vdd 0 fvc_open")
    ics = [f"v(x{name}.vr)={0.5 * c.vdd}"]
    if ic_vo is not None:
        ics.append(f"v(x{name}.vo)={ic_vo}")
    lines.append(".ic " + " ".join(ics))
    return lines


def deck(c, title, body, tstop, meas):
    return "\n".join([f"* fvc bench: {title}, {c.tag}", c.header_text, fvc_text(),
                      "Vdd vdd 0 {vdd}", f"Vref ref 0 {pulse(c, FREF)}", "Ven en 0 {vdd}", *body,
                      ".options method=trap reltol=1e-4 abstol=1e-13 gmin=1e-15",
                      f".tran 5p {tstop} 0 {MAXSTEP}", *meas, ".end", ""])


def sampled(path, col, t0=0.9e-9):
    """Values of one wrdata column just before each ref rising edge (edges at 1 ns + k Tref): the
    same phase every cycle, so the servo's in-cycle ripple drops out."""
    d = C.read_wrdata(path)
    t, v = d[:, 0], d[:, 2 * col + 1]
    out, k = [], 0
    while t0 + k / FREF <= t[-1]:
        out.append((t0 + k / FREF, float(np.interp(t0 + k / FREF, t, v))))
        k += 1
    return out


def window(f, tstop):
    """An integer number (WIN) of div periods ending 1 ns before tstop."""
    t2 = tstop - 1e-9
    return t2 - WIN / f, t2


def settle(c, rd, tag):
    """Servo from vo = VO_START, div = ref: settled vo and vsrv (sampled before the last ref edge),
    the settling time, the mean current into vs at 125 MHz over the last WIN periods, and tpi."""
    body = inst(c, "a", FREF, ic_vo=VO_START)
    t1, t2 = window(FREF, T_SETTLE)
    half = 0.5 * c.vdd
    ctl = [f".meas tran i_a avg i(vs_a) from={t1:.6g} to={t2:.6g}",
           f".meas tran tpi trig v(xa.pd) val={half} rise=10 targ v(xa.pd) val={half} fall=10",
           ".control", "run", "wrdata settle.dat v(xa.vo) v(xa.vsrv)", ".endc"]
    log = C.ngspice(deck(c, "servo settling", body, f"{T_SETTLE:.6g}", ctl), rd, f"settle_{tag}")
    vo = sampled(rd / "settle.dat", 0)
    vsrv = sampled(rd / "settle.dat", 1)
    if abs(vo[-1][1] - vo[-4][1]) > 1e-3:
        raise C.BenchError(f"servo not settled in {T_SETTLE * 1e9:g} ns: vo {vo[-4][1]:.4f} then {vo[-1][1]:.4f} V")
    late = [t for t, v in vo if abs(v - vo[-1][1]) > 0.5e-3]
    t_settle = late[-1] if late else 0.0
    if t_settle > t1:
        raise C.BenchError("servo still moving inside the measuring window")
    return dict(vo=vo[-1][1], vsrv=vsrv[-1][1], t_settle=t_settle, i125=C.meas(log, "i_a"),
                tpi=C.meas(log, "tpi"))


def tt_corner():
    """The tt corner's header, also under signoff (for the open case's held servo node)."""
    t = object.__new__(C.Corner)
    tab = C.corners()["tt"]
    t.name, t.temp, t.vdd, t.vcc = "tt", float(tab["temp"]), float(tab["vdd"]), float(tab["params"]["vcc"])
    t.header_text = t._header(tab)
    t.dir = None
    return t


def mean_current(c, rd, name, f, vo, vhold=None):
    """Mean current into vs over WIN div periods, one instance started settled (or vsrv held)."""
    body = inst(c, "m", f, ic_vo=vo, vhold=None if vhold is None else "vh")
    if vhold is not None:
        body.append(f"Vh vh 0 {vhold}")
    t1, t2 = window(f, T_MEAS)
    meas = [f".meas tran i_m avg i(vs_m) from={t1:.6g} to={t2:.6g}"]
    log = C.ngspice(deck(c, name, body, f"{T_MEAS:.6g}", meas), rd, name)
    return C.meas(log, "i_m")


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
    st = settle(c, rd, c.name)
    vsrv_tt = st["vsrv"] if c.name == "tt" else settle(tt_corner(), rd, "tt")["vsrv"]
    i_s = [mean_current(c, rd, f"servo_{f / 1e6:g}", f, st["vo"]) if f != FREF else st["i125"] for f in FDIV]
    i_o = [mean_current(c, rd, f"open_{f / 1e6:g}", f, st["vo"], vhold=vsrv_tt) for f in FDIV]
    C.figure("balance_mhz_servo", zero(FDIV, i_s, "servo") / 1e6)
    C.figure("balance_mhz_open", zero(FDIV, i_o, "open") / 1e6)
    C.figure("tpi_ns", st["tpi"] * 1e9)
    C.figure("isink_ua", (IFVC - st["i125"]) / (st["tpi"] * FREF) * 1e6)
    C.figure("q_net_fc_125", st["i125"] / FREF * 1e15)
    C.figure("vo_v", st["vo"])
    C.figure("vsrv_v", st["vsrv"])
    C.figure("vsrv_tt_v", vsrv_tt)
    C.figure("settle_ns", st["t_settle"] * 1e9)
    C.figure("settle_from_mv", (VO_START - st["vo"]) * 1e3)


if __name__ == "__main__":
    C.main("fvc", run)
