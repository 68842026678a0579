#!/usr/bin/env python3
"""pfd bench: widths in lock, receiver delay and enable hold at one corner."""
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402

HERE = Path(__file__).resolve().parent
STDCELL = coedra.STDCELLS
T = 8e-9
TD0 = 4e-9          # first guess of the reference's delay
K = 1               # measured cycle
EN_ON = 0.5         # en rises mid-cycle, half a cycle after ref's first edge
MAXSTEP = 10e-12
SEEDS = range(1, 31)
WORKERS = 1         # mismatch samples at once
TD_MM = 1.2e-9      # first source edge of a mismatch sample, 1 ns after run rises


def fill(c, td, header, en_off_after, full, start):
    """The deck with the reference at delay TD; in a FULL run en falls EN_OFF_AFTER past ref's
    source edge K + 1 and the enable checks run, else it stops after the measured cycle."""
    t_k = td + K * T
    t_off = t_k + T + en_off_after
    t_stop = t_off + 1.5 * T if full else t_k + T - 1.5e-9
    f = dict(tag=c.tag, header=header, cells=coedra.cells(
        ["ref_rx", "tspc_dff", "pfd_drv", "tspc_div23", "cml2cmos", "bias_gen", "cp", "dlf_phase"]),
        stdcells=STDCELL, root=coedra.ROOT, vdd=f"{c.vdd:g}", vcc=f"{c.vcc:g}", vh=f"{c.vdd / 2:g}",
        vcm=f"{c.vcc - 0.17:g}", td_ref=f"{td:.6g}", pw_ref=f"{T / 2 - 125e-12:.6g}", tref=f"{T:g}",
        t_win=f"{t_k - 1.5e-9:.6g}", t_win_early=f"{t_k - 1.5e-9 - T / 2:.6g}",
        t_en_on=f"{td + EN_ON * T:.6g}", t_en_on_end=f"{td + EN_ON * T + 50e-12:.6g}",
        t_en_off=f"{t_off:.6g}", t_en_off_end=f"{t_off + 50e-12:.6g}",
        t_en_off_chk=f"{t_off + 1e-9:.6g}", t_stop=f"{t_stop:.6g}", maxstep=f"{MAXSTEP:g}",
        start=start)
    f["en_checks"] = ((HERE / "pfd_en.sp").read_text().format(**f) if full
                      else "* no enable checks in this run")
    return (HERE / "pfd.sp").read_text().format(**f), t_stop


def sim(c, td, header, en_off_after, sub, full=False, start=""):
    text, t_stop = fill(c, td, header, en_off_after, full, start)
    d = coedra.rundir("pfd", c, sub)
    log = coedra.ngspice(text, d, "pfd")
    coedra.reached(coedra.read_wrdata(d / "end.dat")[:, 0], t_stop, f"pfd {sub or 'main'}")
    m = lambda n: coedra.meas(log, n)  # noqa: E731
    rref = m("rref")
    rdiv = min((m("rdiv0"), m("rdiv1")), key=lambda t: abs(t - rref))
    return m, rref, rdiv, log


def sim_mm(c, seed, start=""):
    """One mismatch sample: the detector, its loads and two receivers, the first edge pair
    after run's release."""
    t_win = TD_MM - 0.5e-9
    t_stop = TD_MM + 1e-9           # both pulses end 0.65 ns after the source edge at tt
    f = dict(tag=c.tag, header=c.mismatch_header(seed), cells=coedra.cells(
        ["ref_rx", "tspc_dff", "pfd_drv", "bias_gen", "cp", "dlf_phase"]),
        stdcells=STDCELL, root=coedra.ROOT, vdd=f"{c.vdd:g}", vcc=f"{c.vcc:g}", vh=f"{c.vdd / 2:g}",
        td=f"{TD_MM:g}", pw=f"{T / 2 - 125e-12:.6g}", tref=f"{T:g}", t_win=f"{t_win:.6g}",
        t_stop=f"{t_stop:.6g}", maxstep=f"{MAXSTEP:g}", start=start)
    d = coedra.rundir("pfd", c, f"seed{seed}")
    log = coedra.ngspice((HERE / "pfd_mm.sp").read_text().format(**f), d, "pfd_mm")
    coedra.reached(coedra.read_wrdata(d / "end.dat")[:, 0], t_stop, f"pfd seed{seed}")
    m = lambda n: coedra.meas(log, n)  # noqa: E731
    return m, m("rref"), m("rdiv"), log


def widths(m):
    for n in ("up", "dn"):
        if not m(f"{n}r") < m(f"{n}f") < m(f"{n}r") + T / 2:
            raise coedra.BenchError(f"{n} pulse not found in the measured cycle")
    return (m("upf") - m("upr")) * 1e12, (m("dnf") - m("dnr")) * 1e12


def run(c):
    # first pass finds div's edge, the second puts ref's edge on it at the detector's pins
    m, rref, _, log = sim(c, TD0, c.header_text, 0, "find")
    start = coedra.start_nodeset(log, "pfd find")
    # div's first edge after the measured cycle's window opens, the edge the runs after it measure
    # (div's first edge of all is about a picosecond off its period)
    td = TD0 + (m("rdiv1") - rref)
    if td < 2e-9:
        td += T
    # en falls 30 ps after up rises, taken from ref's source edge
    en_off = m("upr") - (TD0 + K * T) + 30e-12
    # ref's edge moves up to 0.3 ps once div's is beside it, and the widths with it: one more
    # run, corrected, when the first is more than 0.1 ps off
    for _ in range(2):
        m, rref, rdiv, _ = sim(c, td, c.header_text, en_off, None, full=True, start=start)
        align = (rdiv - rref) * 1e12
        if abs(align) <= 0.1:
            break
        td += rdiv - rref
    coedra.figure("align_ps", align, "{:.2f}")
    if abs(align) > 1:
        raise coedra.BenchError(f"ref and div {align:.2f} ps apart after alignment")
    upw, dnw = widths(m)
    coedra.figure("up_w_ps", upw, "{:.1f}")
    coedra.figure("dn_w_ps", dnw, "{:.1f}")
    coedra.figure("mismatch_ps", upw - dnw, "{:.2f}")
    coedra.figure("pfd_delay_ps", (m("upr") - rref) * 1e12, "{:.1f}")
    skew = max(abs(m("upbf") - m("upr")), abs(m("dnbf") - m("dnr")),
               abs(m("upbr") - m("upf")), abs(m("dnbr") - m("dnf")))
    coedra.figure("compl_skew_ps", skew * 1e12, "{:.1f}")
    vdd = c.vdd
    if not m("gup0") > vdd / 2:
        raise coedra.BenchError("en fell outside up's pulse: the hold check would prove nothing")
    hold = (m("hupmax") < 0.1 * vdd and m("hdnmax") < 0.1 * vdd and m("hupbmin") > 0.9 * vdd
            and m("hdnbmin") > 0.9 * vdd and m("gupmax") < 0.1 * vdd and m("gdnmax") < 0.1 * vdd)
    coedra.figure("en_hold_ok", 1 if hold else 0, "{:d}")
    d_r = (m("rxout_r") - m("rxin_r")) * 1e12
    d_f = (m("rxout_f") - m("rxin_f")) * 1e12
    coedra.figure("ref_rx_delay_ps", max(d_r, d_f), "{:.1f}")
    # in lock: ref moved by the mismatch (gain one), so up and dn are equal
    mb, rb, db, _ = sim(c, td + (upw - dnw) * 1e-12, c.header_text, en_off, "balance",
                        start=start)
    ub, dnb = widths(mb)
    coedra.figure("lock_w_ps", (ub + dnb) / 2, "{:.1f}")
    coedra.figure("lock_updn_ps", ub - dnb, "{:.2f}")
    coedra.figure("lock_offset_ps", (db - rb) * 1e12, "{:.1f}")
    if c.name != "tt":
        return

    # mismatch: the detector alone, both inputs through receivers from equal sources; each
    # sample's width difference less its own input offset (gain one near lock)
    def sample(seed, start=""):
        ms, r, dv, log = sim_mm(c, seed, start)
        u, d = widths(ms)
        return u - d - (dv - r) * 1e12, log

    # the first sample's operating point starts the others
    mm0, log = sample(SEEDS[0])
    start = coedra.start_nodeset(log, f"pfd seed{SEEDS[0]}")
    with ThreadPoolExecutor(WORKERS) as ex:
        mm = [mm0] + [y for y, _ in ex.map(lambda s: sample(s, start), SEEDS[1:])]
    (coedra.rundir("pfd", c) / "mismatch.txt").write_text(
        "".join(f"{s} {x:.3f}\n" for s, x in zip(SEEDS, mm)))
    coedra.figure("mismatch_mean_ps", statistics.mean(mm), "{:.2f}")
    coedra.figure("mismatch_sigma_ps", statistics.stdev(mm), "{:.2f}")


if __name__ == "__main__":
    coedra.main("pfd", run)
