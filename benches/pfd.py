#!/usr/bin/env python3
"""pfd bench: the transistor phase-frequency detector and the reference receiver at one corner.

One deck: several pfd instances share an ideal 125 MHz ref; each has its own div, offset by
0, +/-20, +/-50, +/-200, +/-1000 ps (div later is positive). Each output carries 20 fF (pump switch
gates). A further pfd is held with en low while its inputs are 1 ns apart. ref_rx is driven from a
50 ohm source with 100 ps (10-90 %) edges and loads a pfd's ref input plus 40 fF (dlf_phase, fvc,
logic). Pulses are measured in the third reference cycle, widths and delays at vdd/2.

Figures: up_w_ps, dn_w_ps, mismatch_ps (at zero offset), pfd_delay_ps (ref to up at zero offset),
compl_skew_ps (largest time between an output's edge and its complement's, at vdd/2, zero offset),
net_<offset>_ps (up width less dn width), gain_lin_err_ps (largest |net - offset|), gain_slope
(least-squares slope of net against offset), en_hold_ok, ref_rx_delay_ps (in to ref, worse edge),
dff_toggle_ghz (a tspc_dff as a toggle clocked at 5 GHz: 2.5 when it keeps up).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402

STDCELL = f"{coedra.PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
T = 8e-9          # reference period
T0 = 3e-9         # first ref edge; every div edge comes after en rises at 1 ns
K = 3             # measured cycle
EDGE = 50e-12     # ideal source edges, 0-100 %
OFFSETS_PS = [0, 20, -20, 50, -50, 200, -200, 1000, -1000]
LOAD = "20f"


def tag(off):
    return ("p" if off > 0 else "m" if off < 0 else "z") + str(abs(off))


def deck(c):
    tref = T0 + (K - 1) * T + EDGE / 2          # ref at vdd/2 in the measured cycle
    win = tref - 2e-9                           # measures look from 2 ns before that edge
    L = [f"* pfd bench at {c.tag}", c.header_text, coedra.cells(["tspc_dff", "pfd_drv", "ref_rx"]),
         f".include {STDCELL}", coedra.levels(["pfd"]),
         "vdd vdd 0 {vdd}", "vss vss 0 0",
         "ven en 0 pwl(0 0 1n 0 1.05n {vdd})",
         f"vref ref 0 pulse(0 {{vdd}} {T0} {EDGE} {EDGE} {T / 2 - EDGE} {T})"]
    for off in OFFSETS_PS:
        t = tag(off)
        L += [f"vdiv_{t} div_{t} 0 pulse(0 {{vdd}} {T0 + off * 1e-12} {EDGE} {EDGE} {T / 2 - EDGE} {T})",
              f"xp_{t} ref div_{t} en up_{t} upb_{t} dn_{t} dnb_{t} vdd vss pfd"]
        L += [f"c{n}_{t} {n}_{t} 0 {LOAD}" for n in ("up", "upb", "dn", "dnb")]
        for n in ("up", "dn"):
            L += [f".meas tran {n}r_{t} when v({n}_{t})={{vdd/2}} rise=1 td={win}",
                  f".meas tran {n}f_{t} when v({n}_{t})={{vdd/2}} fall=1 td={win}"]
        if off == 0:
            for n in ("upb", "dnb"):
                L += [f".meas tran {n}f_{t} when v({n}_{t})={{vdd/2}} fall=1 td={win}",
                      f".meas tran {n}r_{t} when v({n}_{t})={{vdd/2}} rise=1 td={win}"]
    # en held low: inputs 1 ns apart, outputs must stay off (up, dn low; upb, dnb high)
    L += [f"vdiv_h div_h 0 pulse(0 {{vdd}} {T0 + 1e-9} {EDGE} {EDGE} {T / 2 - EDGE} {T})",
          "xp_h ref div_h 0 up_h upb_h dn_h dnb_h vdd vss pfd"]
    L += [f"c{n}_h {n}_h 0 {LOAD}" for n in ("up", "upb", "dn", "dnb")]
    L += [f".meas tran hupmax max v(up_h) from=1n to={tref + 2e-9}",
          f".meas tran hdnmax max v(dn_h) from=1n to={tref + 2e-9}",
          f".meas tran hupbmin min v(upb_h) from=1n to={tref + 2e-9}",
          f".meas tran hdnbmin min v(dnb_h) from=1n to={tref + 2e-9}"]
    # en falling while up is high (div 1 ns late): up must drop within the reset latency (under 1 ns) and stay low
    ten = tref + 0.4e-9
    L += [f"ven2 en2 0 pwl(0 0 1n 0 1.05n {{vdd}} {ten} {{vdd}} {ten + 50e-12} 0)",
          "xp_g ref div_p1000 en2 up_g upb_g dn_g dnb_g vdd vss pfd"]
    L += [f"c{n}_g {n}_g 0 {LOAD}" for n in ("up", "upb", "dn", "dnb")]
    L += [f".meas tran gupmax max v(up_g) from={ten + 1e-9} to={tref + 5e-9}",
          f".meas tran gdnmax max v(dn_g) from={ten + 1e-9} to={tref + 5e-9}"]
    # ref_rx from a 50 ohm source, 100 ps 10-90 % edges (125 ps 0-100 %)
    L += [f"vsrc src 0 pulse(0 {{vdd}} {T0} 125p 125p {T / 2 - 125e-12} {T})",
          "rsrc src rx_in 50",
          "xrx rx_in rx_ref vdd vss ref_rx",
          "xp_rx rx_ref div_z en up_rx upb_rx dn_rx dnb_rx vdd vss pfd",
          "crx rx_ref 0 40f"]
    L += [f"c{n}_rx {n}_rx 0 {LOAD}" for n in ("up", "upb", "dn", "dnb")]
    L += [f".meas tran rxin_r when v(rx_in)={{vdd/2}} rise=1 td={win}",
          f".meas tran rxout_r when v(rx_ref)={{vdd/2}} rise=1 td={win}",
          f".meas tran rxin_f when v(rx_in)={{vdd/2}} fall=1 td={win}",
          f".meas tran rxout_f when v(rx_ref)={{vdd/2}} fall=1 td={win}"]
    # tspc_dff alone as a toggle (d = qb) clocked at 5 GHz, 5 fF on q: it must divide by two
    L += ["vck ck5 0 pulse(0 {vdd} 1.2n 20p 20p 80p 200p)",
          "xtg qtb ck5 en qt qtb vdd vss tspc_dff", "ctg qt 0 5f",
          ".meas tran tg1 when v(qt)={vdd/2} rise=5",
          ".meas tran tg2 when v(qt)={vdd/2} rise=45"]
    L += [".options method=trap reltol=1e-3",
          f".tran 10p {tref + 6e-9}", ".end", ""]
    return "\n".join(L), tref


def run(c):
    text, tref = deck(c)
    log = coedra.ngspice(text, coedra.rundir("pfd", c), "pfd")
    m = lambda n: coedra.meas(log, n)  # noqa: E731
    vdd = c.vdd
    net = {}
    for off in OFFSETS_PS:
        t = tag(off)
        for n in ("up", "dn"):
            if not m(f"{n}r_{t}") < m(f"{n}f_{t}") < m(f"{n}r_{t}") + T / 2:
                raise coedra.BenchError(f"{n} pulse at offset {off} ps not found in the measured cycle")
        upw = (m(f"upf_{t}") - m(f"upr_{t}")) * 1e12
        dnw = (m(f"dnf_{t}") - m(f"dnr_{t}")) * 1e12
        net[off] = upw - dnw
        if off == 0:
            coedra.figure("up_w_ps", upw, "{:.1f}")
            coedra.figure("dn_w_ps", dnw, "{:.1f}")
            coedra.figure("mismatch_ps", upw - dnw, "{:.2f}")
            coedra.figure("pfd_delay_ps", (m(f"upr_{t}") - tref) * 1e12, "{:.1f}")
            skew = max(abs(m(f"{n}bf_{t}") - m(f"{n}r_{t}")) for n in ("up", "dn"))
            skew = max(skew, max(abs(m(f"{n}br_{t}") - m(f"{n}f_{t}")) for n in ("up", "dn")))
            coedra.figure("compl_skew_ps", skew * 1e12, "{:.1f}")
    for off in OFFSETS_PS:
        coedra.figure(f"net_{tag(off)}_ps", net[off], "{:.1f}")
    xs = list(net)
    ys = [net[x] for x in xs]
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    coedra.figure("gain_slope", slope, "{:.4f}")
    coedra.figure("gain_lin_err_ps", max(abs(net[x] - x) for x in xs), "{:.1f}")
    hold = (m("hupmax") < 0.1 * vdd and m("hdnmax") < 0.1 * vdd and m("hupbmin") > 0.9 * vdd
            and m("hdnbmin") > 0.9 * vdd and m("gupmax") < 0.1 * vdd and m("gdnmax") < 0.1 * vdd)
    coedra.figure("en_hold_ok", 1 if hold else 0, "{:d}")
    d_r = (m("rxout_r") - m("rxin_r")) * 1e12
    d_f = (m("rxout_f") - m("rxin_f")) * 1e12
    coedra.figure("ref_rx_delay_ps", max(d_r, d_f), "{:.1f}")
    coedra.figure("dff_toggle_ghz", 40 / (m("tg2") - m("tg1")) / 1e9, "{:.3f}")


if __name__ == "__main__":
    coedra.main("pfd", run)
