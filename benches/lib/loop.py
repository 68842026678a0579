"""The whole transistor loop (pll_core) at one corner, started near lock.

Used by the power bench and the step bench. The deck holds every analog block on transistors:
ref_rx, pfd, dlf_phase, cp, fvc, dlf, bias_gen, vco_ctl, vco_ring, two cml_div2, cml2cmos, divm and
outbuf (150 fF a side), with the control pins driven by the deck: M, a fixed band, a fixed trim.

Started near lock: from power-up the bench holds the filter's nodes at the control voltage that the
chosen band needs for the rate (corrected by an open-loop pre-run), and sets the reference's phase
so that its edges fall where the divided clock's edges fell in that pre-run (run_loop).
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coedra  # noqa: E402

LEAVES = ["ref_rx", "tspc_dff", "pfd_drv", "tspc_div23", "cp", "dlf_phase", "dlf", "fvc", "vco_ctl", "vco_ring",
          "cml_div2", "cml2cmos", "bias_gen", "outbuf"]
LEVELS = ["pfd", "divm", "pll_core"]
STDCELLS = f"{coedra.PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FREF = 125e6
TREF = 1 / FREF

# The operating point of each corner at M = 7 (3.5 GHz): band code and the control voltage that the
# tuning bench measured for that band (a start near lock; the loop finds its own point).
# From the tuning bench's runs at each corner's own temperature (docs/notes/loop-start.md).
OPERATING = {
    "tt": {"band": 24, "vctrl": 0.536, "kv_hz_per_v": 1.29e9},
    "ss_hot": {"band": 27, "vctrl": 0.446, "kv_hz_per_v": 1.23e9},
    "ff_cold": {"band": 20, "vctrl": 0.570, "kv_hz_per_v": 1.30e9},
}
# Time the blocks take to start after en (bias_gen 111..259 ns by the bias bench, then the ring
# and the dividers): the reference is aligned and the filter released after this.
SETTLE = {"tt": 280e-9, "ss_hot": 380e-9, "ff_cold": 260e-9}
MAXSTEP = "15p"  # see docs/notes/loop-runtime.md
RX_DELAY = 100e-12  # ref_rx's delay, about 84..135 ps over corners (pfd bench)
TRIM = 16          # pump code: Icp = 10 uA + 4 uA x 16 = 74 uA
M = 7


def bits(value, n):
    return [(value >> k) & 1 for k in reversed(range(n))]


# The blocks that make the divided clock from a held control voltage: the pre-run needs no more.
OPEN_LOOP = {"xbias", "xctl", "xring", "xbuf", "xd1", "xd2", "xc2c", "xdivm"}


def core_open_loop():
    """pll_core with only the OPEN_LOOP instances (same ports): the ring and dividers with their
    bias, as they run while the filter is held. Read from spice/pll_core.spice, not a copy of it."""
    out, keep = [], True
    for line in (coedra.ROOT / "spice" / "pll_core.spice").read_text().splitlines():
        if line.startswith("+"):
            if keep:
                out.append(line)
            continue
        first = line.split()[0].lower() if line.split() else ""
        keep = not first.startswith("x") or first in OPEN_LOOP
        if keep:
            out.append(line)
    return "\n".join(out)


def deck(corner, t_stop, t_ref, t_rel, vhold, band, settle, step=None, save_dt=2e-12,
         open_loop=False):
    """Text of the whole-loop deck.

    Start-up as in the product: the supplies rise in 2 ns from 0 (an operating point that always
    converges), then en rises and the bias generator, ring and dividers start.
    Until T_REL (None: never) the bench holds the filter's nodes (vs, vctrl, Cc, Cf) at VHOLD
    through ideal switches: the start near lock, held while the blocks start. The reference runs
    from 0 with its first edge at T_REF. STEP = (time, ps) delays its edges after TIME by ps."""
    vdd, vcc = corner.vdd, corner.vcc
    bb = bits(band, 5)
    tb = bits(TRIM, 5)
    mb = bits(M - 4, 2)
    lvl = lambda b: f"{vdd if b else 0}"
    pulse = lambda td: f"PULSE(0 {vdd} {td:.9g} 100p 100p {TREF/2-100e-12:.6g} {TREF:.6g})"
    if step:
        ts, dps = step
        ref_src = (f"Vrefa refa 0 {pulse(t_ref)}\n"
                   f"Vrefb refb 0 {pulse(t_ref + dps*1e-12)}\n"
                   f"Bref src 0 V = time < {ts} ? v(refa) : v(refb)")
    else:
        ref_src = f"Vref src 0 {pulse(t_ref)}"
    held = ["xcore.vs", "xcore.vctrl", "xcore.xdlf.cc", "xcore.xdlf.cf"]
    hold = "\n".join(f"Shold{k} hold {n} rel 0 swhold" for k, n in enumerate(held))
    # a 100 uA, 100 ps kick into one ring node every 50 ns from 120 ns until 10 ns before SETTLE,
    # so that the ring leaves its balanced point whatever the corner's start-up time
    kicks = [t for t in range(120, int(settle * 1e9) - 10, 50)]
    kick = " ".join(f"{t}n 0 {t}.05n 100u {t}.15n 100u {t}.2n 0" for t in kicks)
    rel = (f"PWL(0 1 {t_rel:.9g} 1 {t_rel + 50e-12:.9g} 0)" if t_rel is not None else "DC 1")
    # columns: time, ref, div, vctrl, i(Vdd), i(Vcc), up, dn (the open loop has no ref, up or dn
    # inside the core: ref_in stands in for them, so the columns stay where analyse() reads them)
    probes = ("v(ref_in) v(div) v(xcore.vctrl) i(Vdd) i(Vcc) v(ref_in) v(ref_in)" if open_loop
              else "v(ref) v(div) v(xcore.vctrl) i(Vdd) i(Vcc) v(up) v(dn)")
    return f"""{corner.header_text}
* Coedra whole transistor loop, M = {M}, band {band}, trim {TRIM}, {corner.tag}
{coedra.cells(LEAVES)}
.include {STDCELLS}
{coedra.levels(["pfd", "divm"]) if open_loop else coedra.levels(LEVELS)}
{core_open_loop() if open_loop else ""}
Vdd vdd 0 PWL(0 0 2n {vdd})
Vcc vcc 0 PWL(0 0 2n {vcc})
Vss vss 0 0
{ref_src}
Rsrc src ref_in 50
Ven en 0 PWL(0 0 2n 0 3n {vdd})
Vpre preset 0 0
Vvs1 vsel1 0 0
Vvs0 vsel0 0 0
Vm1 m1 0 {lvl(mb[0])}
Vm0 m0 0 {lvl(mb[1])}
{chr(10).join(f"Vb{4-k} band{4-k} 0 {lvl(b)}" for k, b in enumerate(bb))}
{chr(10).join(f"Vt{4-k} trim{4-k} 0 {lvl(b)}" for k, b in enumerate(tb))}
xcore ref_in ref clk_p clk_n m1 m0 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ preset vsel1 vsel0 en div up dn vdd vcc vss pll_core
Cop clk_p 0 150f
Con clk_n 0 150f
* bench: start near lock, the filter held at {vhold:.4f} V until the release (rel falls)
Vhold hold 0 {vhold:.5f}
Vrel rel 0 {rel}
.model swhold sw(vt=0.5 vh=0.1 ron=10 roff=1e13)
{hold}
Ikick vcc xcore.xring.p1 PWL(0 0 {kick})
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e8
.save {probes}
.control
set wr_singlescale
set wr_vecnames
tran {save_dt} {t_stop:.6g} 0 {MAXSTEP}
linearize
wrdata loop.dat {probes}
.endc
.end
"""


def rising_edges(t, v, level):
    """Times at which V crosses LEVEL upwards, by linear interpolation."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_offsets(ref_edges, div_edges):
    """For each divider edge, its offset from the nearest reference edge (div minus ref)."""
    if len(ref_edges) == 0 or len(div_edges) == 0:
        return np.array([])
    k = np.searchsorted(ref_edges, div_edges)
    lo = np.clip(k - 1, 0, len(ref_edges) - 1)
    hi = np.clip(k, 0, len(ref_edges) - 1)
    d_lo = div_edges - ref_edges[lo]
    d_hi = div_edges - ref_edges[hi]
    return np.where(np.abs(d_lo) <= np.abs(d_hi), d_lo, d_hi)


def analyse(data, vdd, window, t_stop, kv_hz_per_v=None):
    """Lock figures over the last WINDOW seconds of a run."""
    t = data[:, 0]
    ref, div, vctrl, idd, icc = (data[:, k] for k in range(1, 6))
    ref_e = rising_edges(t, ref, vdd / 2)
    div_e = rising_edges(t, div, vdd / 2)
    t0 = t_stop - window
    r_w = ref_e[ref_e >= t0 - TREF / 2]
    # a divider edge is judged only where a reference edge can lie on either side of it
    d_w = div_e[(div_e >= t0) & (div_e <= ref_e[-1] + TREF / 2)] if len(ref_e) else div_e[:0]
    off = pair_offsets(r_w, d_w)
    out = {}
    out["n_div_edges"] = len(d_w)
    if len(d_w) >= 3:
        out["fdiv_mhz"] = (len(d_w) - 1) / (d_w[-1] - d_w[0]) / 1e6
        out["lock_offset_ps"] = float(np.mean(off)) * 1e12
        out["offset_spread_ps"] = float(np.ptp(off)) * 1e12
    sel = t >= t0
    out["vctrl_v"] = float(np.mean(vctrl[sel]))
    out["idd_ma"] = -float(np.mean(idd[sel])) * 1e3
    out["icc_ma"] = -float(np.mean(icc[sel])) * 1e3
    # DR-4: the reference sideband estimated from the control-node ripple at fref and the gain
    if kv_hz_per_v:
        ts = t[sel]
        vc = vctrl[sel] - np.mean(vctrl[sel])
        n_cyc = math.floor((ts[-1] - ts[0]) * FREF)
        if n_cyc >= 4:
            m = ts <= ts[0] + n_cyc * TREF
            dt = np.gradient(ts[m])
            a = 2 * np.abs(np.sum(vc[m] * np.exp(-2j * np.pi * FREF * ts[m]) * dt)) / (n_cyc * TREF)
            beta = kv_hz_per_v * a / FREF
            out["ripple_uv"] = a * 1e6
            out["sideband_dbc"] = 20 * math.log10(max(beta / 2, 1e-12))
    return out


def locked(fig, offset_limit_ps=100.0):
    """The issue's lock test: mean edge offset within 100 ps, divided clock at 125 MHz within 0.1%."""
    return ("lock_offset_ps" in fig and abs(fig["lock_offset_ps"]) <= offset_limit_ps
            and abs(fig["fdiv_mhz"] - 125.0) <= 0.125)


def run_loop(corner, bench, run=300e-9, window=200e-9, kv_hz_per_v=None, step=None):
    """Three runs. While the filter is held the ring and dividers run open loop, so the divided
    clock's edges do not depend on the reference's phase: two short pre-runs of those blocks alone,
    with the control voltage held (the second corrected by the first's frequency error), find where
    the edges fall once the blocks have started; the loop run holds the filter at the corrected
    voltage, puts the reference's edges there (less ref_rx's delay) and releases the filter after a
    whole cycle's phases. Returns the lock figures of the last WINDOW and the data."""
    op = OPERATING[corner.name]
    settle = SETTLE[corner.name]
    d = coedra.rundir(bench, corner)
    fvco = M * 4 * FREF
    vhold = op["vctrl"]
    for k in (1, 2):
        # pre-run k: the open-loop blocks at the held control voltage; the second pass corrects
        # the hold by the first's frequency error through the tuning bench's Kv
        pre = deck(corner, settle + 20e-9, 0.0, None, vhold, op["band"], settle, open_loop=True)
        coedra.ngspice(pre, d / f"prerun{k}", name="pre", timeout_s=4 * 3600)
        data = coedra.read_wrdata(d / f"prerun{k}" / "loop.dat")
        div_e = rising_edges(data[:, 0], data[:, 2], corner.vdd / 2)
        late = div_e[div_e >= settle - 60e-9]
        if len(late) < 4:
            raise coedra.BenchError(f"pre-run {k}: the divided clock gave {len(div_e)} edges, "
                                    f"{len(late)} in the last 80 ns")
        f_pre = (len(late) - 1) / (late[-1] - late[0])
        coedra.figure(f"prerun{k}_fdiv_mhz", f_pre / 1e6)
        coedra.figure(f"prerun{k}_vhold_v", vhold)
        if k == 1:
            vhold -= (f_pre / FREF - 1) * fvco / op["kv_hz_per_v"]
    t_ref = (late[-1] - RX_DELAY) % TREF            # the reference's phase: on the divided edges
    first = t_ref + math.ceil((late[-1] - RX_DELAY - t_ref) / TREF - 1e-6) * TREF
    t_rel = first + 7.6e-9                          # after that cycle's pt, p1 and p2
    t_stop = t_rel + run
    main = deck(corner, t_stop, t_ref, t_rel, vhold, op["band"], settle,
                step=(t_rel + step[0], step[1]) if step else None)
    coedra.ngspice(main, d / "loop", name="loop", timeout_s=6 * 3600)
    data = coedra.read_wrdata(d / "loop" / "loop.dat")
    return analyse(data, corner.vdd, window, t_stop, kv_hz_per_v), data
