#!/usr/bin/env python3
"""Bench cp: the charge pump at one corner.

Prints, at the corner:
  icp_up_ua_cN, icp_dn_ua_cN   up and dn current at trim code N = 0, 16, 31, vs held at vdd/2
  icp_up_ua_vsX, icp_dn_ua_vsX up and dn current at code 16 with vs at X = 20, 50, 80 % of vdd
  mismatch_pct                 worst (Iup - Idn) / mean over vs = 0.2, 0.5, 0.8 vdd at code 16, signed
  ifvc_ua, icp_over_ifvc       the current sourced out of ifvc (pin held at 0.5 V, the fvc's diode) and
                               Icp / ifvc at code 16
  pair_q_fc, pair_offset_ps    net charge into vs of a 150 ps up and dn pulse pair at vdd/2, code 16,
                               and that charge over Icp (the static phase it costs); pair_*_worst over
                               vs = 0.2, 0.5, 0.8 vdd
Up, upb, dn and dnb are ideal complementary 0..vdd logic with 30 ps edges; icp_ref is an ideal
10 uA from vdd (until bias_gen exists); vs is held by a voltage source.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C

IREF = 10e-6
VS_FRACS = (0.2, 0.5, 0.8)


def bits(code):
    return [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]


def inst(n, vdd, code, up, dn, vs, ifvc_v=0.5):
    """One pump with its own sources: static up/dn levels, trim code, vs and ifvc voltages."""
    t = " ".join(f"t{n}_{k}" for k in (4, 3, 2, 1, 0))
    lines = [f"XCP{n} u{n} ub{n} d{n} db{n} s{n} r{n} {t} f{n} vdd 0 cp",
             f"Iref{n} vdd r{n} {IREF}",
             f"Vu{n} u{n} 0 {up * vdd}", f"Vub{n} ub{n} 0 {(1 - up) * vdd}",
             f"Vd{n} d{n} 0 {dn * vdd}", f"Vdb{n} db{n} 0 {(1 - dn) * vdd}",
             f"Vs{n} s{n} 0 {vs}", f"Vf{n} f{n} 0 {ifvc_v}"]
    for k, b in zip((4, 3, 2, 1, 0), bits(code)):
        lines.append(f"Vt{n}_{k} t{n}_{k} 0 {b * vdd}")
    return lines


def dc_deck(c):
    """Static currents: one pump instance per case, all solved in one operating point."""
    cases = []  # (label, code, up, dn, vs)
    for code in (0, 16, 31):
        cases.append((f"up_c{code}", code, 1, 0, 0.5 * c.vdd))
        cases.append((f"dn_c{code}", code, 0, 1, 0.5 * c.vdd))
    for fr in (0.2, 0.8):
        cases.append((f"up_vs{int(fr*100)}", 16, 1, 0, fr * c.vdd))
        cases.append((f"dn_vs{int(fr*100)}", 16, 0, 1, fr * c.vdd))
    body = []
    for n, (_, code, up, dn, vs) in enumerate(cases):
        body += inst(n, c.vdd, code, up, dn, vs)
    ctl = ["op"]
    for n, (lab, *_r) in enumerate(cases):
        ctl.append(f"let {lab} = {'' if lab.startswith('up') else '-'}i(vs{n})")
        ctl.append(f"print {lab}")
    n16 = [lab for lab, *_r in cases].index("up_c16")
    ctl += [f"let ifvc_a = i(vf{n16})", "print ifvc_a"]
    return cases, "\n".join([
        f"* cp bench, static currents, {c.tag}", c.header_text, C.cells(["cp"]),
        "Vdd vdd 0 {vdd}", *body,
        ".options reltol=1e-4 abstol=1e-13 gmin=1e-15",
        ".control", *ctl, ".endc", ".end", ""])


def pair_deck(c):
    """150 ps up and dn pulses together, once a 125 MHz period, code 16, vs at 0.2/0.5/0.8 vdd."""
    per, w, tr = 8e-9, 150e-12, 30e-12
    body = []
    for n, fr in enumerate(VS_FRACS):
        b = inst(n, c.vdd, 16, 0, 0, fr * c.vdd)
        pulse = f"PULSE(0 {c.vdd} 2n {tr} {tr} {w - tr} {per})"
        pulsb = f"PULSE({c.vdd} 0 2n {tr} {tr} {w - tr} {per})"
        b = [l for l in b if not l.startswith((f"Vu{n} ", f"Vub{n} ", f"Vd{n} ", f"Vdb{n} "))]
        b += [f"Vu{n} u{n} 0 {pulse}", f"Vub{n} ub{n} 0 {pulsb}",
              f"Vd{n} d{n} 0 {pulse}", f"Vdb{n} db{n} 0 {pulsb}"]
        body += b
    meas = []
    # third pulse at 18 ns: its period runs from 17 ns to 25 ns; a quiet period 9..17 ns is not taken
    # because every period holds a pulse; the idle leakage is measured before the first pulse.
    for n, fr in enumerate(VS_FRACS):
        meas.append(f".meas tran qp{n} integ i(vs{n}) from=17n to=25n")
        meas.append(f".meas tran ql{n} integ i(vs{n}) from=0.5n to=1.9n")
    return "\n".join([
        f"* cp bench, 150 ps pulse pair, {c.tag}", c.header_text, C.cells(["cp"]),
        "Vdd vdd 0 {vdd}", *body,
        ".options method=trap reltol=1e-4 abstol=1e-13 gmin=1e-15",
        ".tran 2p 25n 0 5p", *meas, ".end", ""])


def run(c):
    rd = C.rundir("cp", c)
    cases, deck = dc_deck(c)
    log = C.ngspice(deck, rd, "dc")
    val = {lab: C.meas(log, lab) * 1e6 for lab, *_r in cases}
    for code in (0, 16, 31):
        C.figure(f"icp_up_ua_c{code}", val[f"up_c{code}"])
        C.figure(f"icp_dn_ua_c{code}", val[f"dn_c{code}"])
    worst = 0.0
    for fr in VS_FRACS:
        tag = "c16" if fr == 0.5 else f"vs{int(fr * 100)}"
        iu, idn = val[f"up_{tag}"], val[f"dn_{tag}"]
        C.figure(f"icp_up_ua_vs{int(fr * 100)}", iu)
        C.figure(f"icp_dn_ua_vs{int(fr * 100)}", idn)
        mm = 100 * (iu - idn) / (0.5 * (iu + idn))
        if abs(mm) > abs(worst):
            worst = mm
    C.figure("mismatch_pct", worst)
    ifvc = C.meas(log, "ifvc_a") * 1e6
    icp = 0.5 * (val["up_c16"] + val["dn_c16"])
    C.figure("ifvc_ua", ifvc)
    C.figure("icp_over_ifvc", icp / ifvc)

    log = C.ngspice(pair_deck(c), rd, "pair")
    qs = []
    for n, fr in enumerate(VS_FRACS):
        leak = C.meas(log, f"ql{n}") / 1.4e-9      # idle current into vs, A
        q = C.meas(log, f"qp{n}") - leak * 8e-9    # pair charge over one period, leakage removed
        qs.append(q)
    q50 = qs[VS_FRACS.index(0.5)]
    C.figure("pair_q_fc", q50 * 1e15)
    C.figure("pair_offset_ps", q50 / (icp * 1e-6) * 1e12)
    qw = max(qs, key=abs)
    C.figure("pair_q_fc_worst", qw * 1e15)
    C.figure("pair_offset_ps_worst", qw / (icp * 1e-6) * 1e12)


if __name__ == "__main__":
    C.main("cp", run)
