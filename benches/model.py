#!/usr/bin/env python3
"""Coedra bench "model": the behavioural model's parameters from the blocks at the corner, and the
trimmed loop's bandwidth, margin and lock time (architecture, section 6)."""
import concurrent.futures as cf
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "lib"))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import coedra  # noqa: E402
import lockmeas  # noqa: E402
import settle  # noqa: E402
import tuning  # noqa: E402
import loop_tf  # noqa: E402
import modelloop  # noqa: E402

BENCH = "model"
CELLS = ["ref_rx", "tspc_dff", "pfd_drv", "tspc_div23", "cp", "dlf_phase", "dlf", "fvc", "vco_ctl",
         "vco_ring", "cml_div2", "cml2cmos", "bias_gen", "outbuf"]
STDCELLS = coedra.STDCELLS
OSDI = coedra.ROOT / "build" / "osdi"
FREF = lockmeas.FREF
TREF = lockmeas.TREF
M_RANGE = (4, 5, 6, 7)
SEARCH_CYCLES = 64
NO_FIT = 6                  # the search's count off 64 by more than this: no band fits
EDGE = (0.2, 0.8)           # curve ends, fractions of vdd
SEARCH_ROUNDS = 6
CODES = (0, 1, 2, 4, 8, 16, 31)

# start-up run: enable, then vsel 01 and 10 as the Kv calibration steps them; the tuning current is
# read from the search's first count (128 bias cycles and 8 settling cycles after enable) to vlo
T_EN = 0.2e-6
T_COUNT = 1.09e-6
T_LO = 5.2e-6
T_HI = 6.2e-6
T_STOP = 7.2e-6
T_MEAN = 0.1e-6             # each level read over the last of its phase
START_MAX = 20e-9
# buffer's settling: the error's fall from 30 % to 3 % of the step
SETTLE_FROM, SETTLE_TO = 0.3, 0.03

# detector and phases: the divided edge on the reference's at the detector's pins (ref_rx's delay,
# from the step bench's blocks runs), cycles read after the first two
RX_GUESS = {"tt": 88e-12, "ss_hot": 116e-12, "ff_cold": 72e-12}
TD_LOGIC = 2e-9
LOGIC_CYCLES = 7
LOGIC_SKIP = 2
ALIGN_MAX = 100e-12
BRIDGE = 16e-12             # the model's bridges on a detector output: 1 ps in, 15 ps out
PH_TFF, PH_TCLR = 150e-12, 100e-12

# transfer function's check: the behavioural loop at N = 28, released in lock, the reference
# stepped once the release has settled, against the same deck unstepped
STEP_N = 28
STEP_PS = 200.0
STEP_TD = 1e-9
STEP_RELEASE_CYCLES = 2
STEP_AFTER_CYCLES = 40
STEP_EDGES = 70
STEP_MAXSTEP = "1p"
DIV_K = 8
# the logic's lock runs: past the row's 15 us, so that a late lock is still timed
LOCK_STOP = 17e-6


def timed(fn, *args):
    t0 = time.time()
    out = fn(*args)
    return out, time.time() - t0


# ------------------------------------------------------------------ vpre and the start-up
def start_run(corner, d, c_load):
    """bias_gen, vco_ctl and the held ring from enable, vpre into the filter's load: the vpre
    levels, the buffer's settling after each vsel step, and the tuning current's start."""
    band = coedra.bits(16, 5)
    fields = dict(tag=corner.tag, header=corner.header_text,
                  cells=coedra.cells(["bias_gen", "vco_ctl", "vco_ring"]), vdd=f"{corner.vdd:g}",
                  vcc=f"{corner.vcc:g}", t_en=f"{T_EN:g}", t_en_end=f"{T_EN + 1e-9:g}",
                  t_lo=f"{T_LO:g}", t_lo_end=f"{T_LO + 1e-9:g}", t_hi=f"{T_HI:g}",
                  t_hi_end=f"{T_HI + 1e-9:g}", c_load=f"{c_load:.5g}", step="2n",
                  t_stop=f"{T_STOP:g}", t_max=f"{START_MAX:g}",
                  **{f"b{4 - k}": f"{corner.vdd * b:g}" for k, b in enumerate(band)})
    text = (HERE / "model_start.sp").read_text().format(**fields)
    rd = d / "start"
    log = coedra.ngspice(text, rd, "start", fallbacks=(text.replace("method=trap", "method=gear"),))
    if coedra.meas(log, "t_end") < T_STOP * (1 - 1e-6):
        raise coedra.BenchError("start-up run short of its stop time")
    data = settle.read(rd / "start.dat", 2, T_STOP, "start-up run")
    t, itune, vpre = data[:, 0], data[:, 1], data[:, 2]

    def level(x, t_end):
        return settle.mean_between(t, x, t_end - T_MEAN, t_end)

    vmid, vlo, vhi = level(vpre, T_LO), level(vpre, T_HI), level(vpre, T_STOP)
    ilo, ihi, imid = level(itune, T_HI), level(itune, T_STOP), level(itune, T_LO)
    if not vlo < vmid < vhi:
        raise coedra.BenchError(f"vpre levels {vlo:.4f}, {vmid:.4f}, {vhi:.4f} V do not rise with vsel")
    taus = {"lo": settle_tau(t, vpre, T_LO, T_HI, vmid, vlo),
            "hi": settle_tau(t, vpre, T_HI, T_STOP, vlo, vhi)}
    gm = (ihi - ilo) / (vhi - vlo)
    if gm == 0 or not math.isfinite(gm):
        raise coedra.BenchError("the tuning current does not move with vctrl")
    sel = (t >= T_EN) & (t <= T_LO)
    # vctrl-referred lag of the tuning current itself: vpre's own settling is the model's rvpre
    lag = (itune[sel] - imid) / gm - (vpre[sel] - vmid)
    return {"vmid": vmid, "vlo": vlo, "vhi": vhi, "taus": taus, "gm": gm, "itune": imid,
            "t": t[sel], "lag": lag}


def settle_tau(t, v, t0, t1, v_from, v_to):
    """Time constant (s) of V's tail after a step at T0 from V_FROM to V_TO: the error's fall from
    SETTLE_FROM to SETTLE_TO of the step, over its log ratio."""
    step = v_to - v_from
    if abs(step) < 1e-3:
        raise coedra.BenchError(f"vpre step of {step * 1e3:.2f} mV")
    sel = (t >= t0) & (t <= t1)
    err = (v_to - v[sel]) / step
    ts = t[sel]
    marks = []
    for level in (SETTLE_FROM, SETTLE_TO):
        k = np.nonzero(np.abs(err) > level)[0]
        if len(k) == 0 or k[-1] + 1 >= len(ts):
            raise coedra.BenchError(f"vpre step at {t0 * 1e6:.2f} us: no crossing of {level:.0%}")
        j = k[-1]
        e0, e1 = abs(err[j]), abs(err[j + 1])
        marks.append(ts[j] + (e0 - level) / (e0 - e1) * (ts[j + 1] - ts[j]))
    return (marks[1] - marks[0]) / math.log(SETTLE_FROM / SETTLE_TO)


def start_fit(t, rel, t_from):
    """(d0, tau, rms) of rel(t) = -d0 exp(-(t - T_EN) / tau) fitted from T_FROM on, on a 10 ns
    grid."""
    grid = np.arange(t_from, t[-1], 10e-9)
    if len(grid) < 10:
        raise coedra.BenchError("start-up: too few points to fit")
    y = np.interp(grid, t, rel)

    def fit(taus):
        best = None
        for tau in taus:
            g = np.exp(-(grid - T_EN) / tau)
            d0 = -float(np.dot(y, g) / np.dot(g, g))
            rms = float(np.sqrt(np.mean((y + d0 * g) ** 2)))
            if best is None or rms < best[2]:
                best = (d0, float(tau), rms)
        return best

    # a coarse scan over three decades, then a fine one about its best
    coarse = fit(np.logspace(-8, -5, 301))
    return fit(coarse[1] * np.logspace(-0.02, 0.02, 201))


# ------------------------------------------------------------------ pump
def pump_run(corner, d, vs):
    """Static up and dn currents (their mean is Icp) at each code of CODES, and the FVC source."""
    t = {f"t{k}s": " ".join(f"{corner.vdd * ((c >> k) & 1):g}" for c in CODES) for k in range(5)}
    text = (HERE / "model_cp.sp").read_text().format(
        tag=corner.tag, header=corner.header_text,
        cells=coedra.cells(["cp", "bias_gen", "pfd_drv", "fvc"]), vdd=f"{corner.vdd:g}",
        vcc=f"{corner.vcc:g}", vs=f"{vs:.4f}", index=" ".join(str(k) for k in range(len(CODES))),
        **t)
    log = coedra.ngspice(text, d / "cp", "cp", timeout_s=600)
    up, dn, ifvc = (settle.printed(log, n) for n in ("iup", "idn", "ifvc"))
    if not len(up) == len(dn) == len(ifvc) == len(CODES):
        raise coedra.BenchError(f"pump run: {len(up)}, {len(dn)} and {len(ifvc)} currents printed "
                                f"for {len(CODES)} codes")
    out = {c: {"up": u, "dn": n, "icp": (u + n) / 2, "ifvc": f}
           for c, u, n, f in zip(CODES, up, dn, ifvc)}
    for c, x in out.items():
        if not (0 < x["icp"] < 1e-3 and 0 < x["ifvc"] < x["icp"]):
            raise coedra.BenchError(f"pump run: code {c}: Icp {x['icp'] * 1e6:.3f} uA, ifvc "
                                    f"{x['ifvc'] * 1e6:.3f} uA")
    return out


# ------------------------------------------------------------------ detector and phases
def logic_run(corner, d):
    """The transistor detector, dlf_phase and FVC in lock (edges aligned at the detector), their
    delays as the model's XSPICE cells take them."""
    rx = RX_GUESS.get(corner.name)
    if rx is None:
        raise coedra.BenchError(f"no receiver delay guess for corner {corner.name}")
    t_stop = TD_LOGIC + LOGIC_CYCLES * TREF
    text = settle.fill(
        "model_logic.sp", tag=corner.tag, header=corner.header_text,
        cells=coedra.cells(["ref_rx", "tspc_dff", "pfd_drv", "cp", "dlf_phase", "dlf", "fvc",
                            "bias_gen"]),
        stdcells=STDCELLS, root=coedra.ROOT, vdd=f"{corner.vdd:g}", vcc=f"{corner.vcc:g}",
        td=f"{TD_LOGIC:g}", pw=f"{TREF / 2 - 100e-12:.6g}", tref=f"{TREF:g}",
        td_div=f"{TD_LOGIC + 25e-12 + rx:.6g}", pw_div=f"{3 * TREF / 7:.6g}",
        vs=f"{corner.vdd / 2:g}", vo=f"{corner.vdd / 2:g}", t_stop=f"{t_stop:.6g}", maxstep="20p")
    log = coedra.ngspice(text, d / "logic", "logic", timeout_s=1800)
    if coedra.meas(log, "t_end") < t_stop * (1 - 1e-6):
        raise coedra.BenchError("logic run short of its stop time")
    data = settle.read(d / "logic" / "logic.dat", 8, t_stop, "logic run")
    return logic_delays(data, corner.vdd, TD_LOGIC + LOGIC_SKIP * TREF - 1e-9)


def pulses(t, v, level, t0):
    """(rise, fall) of each pulse of V rising after T0."""
    r = lockmeas.rising_edges(t, v, level)
    f = lockmeas.rising_edges(t, -v, -level)
    out = []
    for x in r[r >= t0]:
        nxt = f[f > x]
        if len(nxt):
            out.append((x, nxt[0]))
    return out


def pfd_fit(tck, width):
    """pfd_x's tck and trst for the transistor detector's clock-to-output delay TCK and pulse
    width WIDTH. pfd_x clears a pulse tck after its reset, so its width is tck + trst; where the
    cell's reset clears faster than its clock sets (width < tck + a gate), trst is held at a gate
    and 1 ps and tck split so that the pulses still end where the cell's do (the phases start
    there)."""
    if not (0 < tck < TREF / 4 and 0 < width < TREF / 4):
        raise coedra.BenchError(f"detector: tck {tck * 1e12:.1f} ps, width {width * 1e12:.1f} ps")
    trst = width - tck
    floor = loop_tf.GATE + 1e-12
    if trst >= floor:
        return tck, trst
    return (tck + width - floor) / 2, floor


def logic_delays(data, vdd, t0):
    """Delays of the model's detector (pfd_x), filter phases (dlf_phase_x) and one-shot from the
    columns time, ref, div, up, dn, pt, p1, p2, pd: the detector's from ref's edge, the phases'
    from the later of up and dn falling."""
    t = data[:, 0]
    h = vdd / 2
    ref = lockmeas.rising_edges(t, data[:, 1], h)
    div = lockmeas.rising_edges(t, data[:, 2], h)
    up, dn, pt, p1, p2, pd = (pulses(t, data[:, k], h, t0) for k in range(3, 9))
    if min(len(up), len(dn), len(pt), len(p1), len(p2), len(pd)) < 3:
        raise coedra.BenchError("logic run: fewer than three pulses of up, dn, pt, p1, p2 or the "
                                "one-shot")
    _, offsets = lockmeas.window_offsets(ref, div, t0, t[-1])
    if len(offsets) < 3 or np.max(np.abs(offsets)) > ALIGN_MAX:
        raise coedra.BenchError(f"logic run: divided edges {offsets * 1e12} ps from the reference's")
    tck = float(np.mean([r - ref[np.argmin(np.abs(ref - r))] for r, _ in up])) - BRIDGE
    width = float(np.mean([f - r for r, f in up + dn]))
    model_tck, model_trst = pfd_fit(tck, width)
    rows = []
    for (_, fu), (_, fd) in zip(up, dn):
        end = max(fu, fd)
        nxt = [next((p for p in ph if p[0] > end), None) for ph in (pt, p1, p2)]
        if None in nxt or nxt[2][1] - end > TREF:
            continue
        rows.append([x - end for p in nxt for x in p])
    if len(rows) < 3:
        raise coedra.BenchError("logic run: the phases do not follow the detector's reset")
    r = np.mean(rows, axis=0)
    return {
        "pfd_tck": model_tck, "pfd_trst": model_trst, "pfd_cell_tck": tck, "pfd_cell_width": width,
        "ph_tff": PH_TFF,
        "ph_ts": r[0] - PH_TFF - 2 * loop_tf.GATE, "ph_tpt": r[1] - r[0],
        "ph_tgap1": r[2] - r[1], "ph_tp1": r[3] - r[2], "ph_tgap2": r[4] - r[3],
        "ph_tp2": r[5] - r[4], "ph_tclr": PH_TCLR,
        "tpi": float(np.mean([f - x for x, f in pd])),
        "align": float(np.mean(offsets)),
        "pt_mid": float(np.mean([(a + b) / 2 - ref[ref <= a][-1] for a, b in pt])),
    }


# ------------------------------------------------------------------ ring
def ring_runs(corner, vmid, vlo, vhi):
    """Bands 0 and 31 at vmid, the bands that bracket each rate at vmid, and the whole curve
    (0.2 vdd, vlo, vmid, vhi, 0.8 vdd) of the band the search keeps for each M."""
    sim = tuning.Sim(corner, bench=BENCH)
    temp, vdd = corner.temp, corner.vdd
    xm = vmid / vdd
    mid = {31: sim.point(temp, 31, xm, 5.0, "pilot", slack=1.3) * 1e9,
           0: sim.point(temp, 0, xm, 1.0, "pilot", slack=1.3) * 1e9}
    a, b = 1 / mid[31], (1 / mid[0] - 1 / mid[31]) / 31

    def guess(band):
        return 1e-9 / (a + b * (31 - band))

    todo = set()
    for m in M_RANGE:
        x = 31 - (1 / (4 * m * FREF) - a) / b
        todo |= {min(31, max(0, math.floor(x))), min(31, max(0, math.ceil(x)))}
    chosen = {}
    for _ in range(SEARCH_ROUNDS):
        new = [(k, xm, guess(k)) for k in sorted(todo) if k not in mid]
        mid.update({k: f * 1e9 for (k, _), f in sim.points(temp, new, "mid").items()})
        todo = set()
        for m in M_RANGE:
            rate = 4 * m * FREF
            below = [k for k in mid if mid[k] <= rate]
            above = [k for k in mid if mid[k] > rate]
            lo, hi = (max(below) if below else None), (min(above) if above else None)
            if lo is not None and hi is not None and hi > lo + 1:
                # between them where 1/f, linear in the band, reaches the rate
                x = lo + (1 / mid[lo] - 1 / rate) / (1 / mid[lo] - 1 / mid[hi]) * (hi - lo)
                todo |= {min(hi - 1, max(lo + 1, math.floor(x))),
                         min(hi - 1, max(lo + 1, math.ceil(x)))}
            else:
                chosen[m] = search_choice(mid, lo, hi, rate)
        if not todo:
            break
    else:
        raise coedra.BenchError(f"no bracketing bands for every rate after {SEARCH_ROUNDS} rounds")

    bands = sorted(set(chosen.values()))
    volts = {EDGE[0]: EDGE[0] * vdd, vlo / vdd: vlo, vhi / vdd: vhi, EDGE[1]: EDGE[1] * vdd}
    pts = sim.points(temp, [(k, fr, guess(k) * (1 + 0.38 * (fr - xm))) for k in bands
                            for fr in volts], "curve")
    curves = {k: sorted([(volts[fr], f * 1e9) for (kk, fr), f in pts.items() if kk == k]
                        + [(vmid, mid[k])]) for k in bands}
    return {"mid": mid, "chosen": chosen, "curves": curves, "decks": sim.n, "vce": sim.vce}


def band_curves(corner, bands, vmid, vlo, vhi, f_mid):
    """The whole curves (0.2 vdd, vlo, vmid, vhi, 0.8 vdd) of BANDS, F_MID their guesses (Hz)."""
    sim = tuning.Sim(corner, bench=BENCH)
    vdd = corner.vdd
    volts = {EDGE[0]: EDGE[0] * vdd, vlo / vdd: vlo, vmid / vdd: vmid, vhi / vdd: vhi,
             EDGE[1]: EDGE[1] * vdd}
    xm = vmid / vdd
    pts = sim.points(corner.temp, [(k, fr, f_mid[k] * 1e-9 * (1 + 0.38 * (fr - xm)))
                                   for k in bands for fr in volts], "extra")
    return {k: sorted((volts[fr], f * 1e9) for (kk, fr), f in pts.items() if kk == k)
            for k in bands}


def search_choice(mid, lo, hi, rate):
    """The band that the search keeps for RATE between its bracketing bands LO and HI (None at an
    end): the one whose count over SEARCH_CYCLES is nearer 64, ties to the lower band, as a
    continuous count; fails when the kept count is off 64 by more than NO_FIT."""
    cand = [k for k in (lo, hi) if k is not None]
    count = {k: SEARCH_CYCLES * mid[k] / rate for k in cand}
    band = min(cand, key=lambda k: (abs(count[k] - SEARCH_CYCLES), k))
    if abs(count[band] - SEARCH_CYCLES) > NO_FIT:
        raise coedra.BenchError(f"no band fits {rate / 1e9:.2f} GHz: band {band} counts "
                                f"{count[band]:.1f}")
    return band


def bank_law(mid):
    """bank_a, bank_b, bank_c of 1/f_mid = a + b x + c x^2, x = 31 - band, and the largest
    relative error of the fit over the bands measured."""
    x = np.array([31 - k for k in mid], float)
    y = np.array([1 / mid[k] for k in mid])
    if len(x) < 4:
        raise coedra.BenchError(f"bank law: {len(x)} bands at vmid")
    c, b, a = np.polyfit(x, y, 2)
    err = np.max(np.abs((a + b * x + c * x * x) / y - 1))
    return float(a), float(b), float(c), float(err)


def relative_curve(curves, vmid, vdd):
    """kr1, kr2 of f / f(vmid) = 1 + kr1 (v - vdd/2) + kr2 (v - vdd/2)^2, fitted over every
    measured band, and the largest relative error."""
    rows, rhs = [], []
    for pts in curves.values():
        f_mid = at(pts, vmid)
        for v, f in pts:
            rows.append([v - vdd / 2, (v - vdd / 2) ** 2])
            rhs.append(f / f_mid - 1)
    sol, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    err = np.max(np.abs(np.array(rows) @ sol - np.array(rhs)))
    return float(sol[0]), float(sol[1]), float(err)


# ------------------------------------------------------------------ trim, prediction
def at(pts, v):
    """The frequency of the measured point at V of a curve [(v, f)]."""
    hit = [f for x, f in pts if abs(x - v) < 1e-9]
    if len(hit) != 1:
        raise coedra.BenchError(f"no single measured point at {v:.5f} V in {pts}")
    return hit[0]


def predicted_choice(params):
    """The band, Kv count and trim code that the logic would keep for each M, predicted from the
    measured curves: the search's band (the nearer count at vmid), the Kv count from the
    frequencies at vlo and vhi on that band, and the trim rule. A prediction, not the logic's
    own run (modelloop)."""
    out = {}
    for m in M_RANGE:
        n = 4 * m
        band = params["band_chosen"][str(m)]
        pts = params["curves"][str(band)]
        kv = loop_tf.kv_count(at(pts, params["vlo"]), at(pts, params["vhi"]), n)
        out[m] = {"band": band, "kv": kv, "trim": loop_tf.trim_code(kv)}
    return out


# ------------------------------------------------------------------ lock time
def lock_times(params, d):
    """The logic's own lock run at each M in the behavioural loop, two at a time: {m: modelloop's
    result}. Fails on a run with no lock time, band, trim or Kv count."""
    # the loop takes the shared keys only; the measured curves stay the transfer function's
    model = {k: v for k, v in params.items() if k in modelloop.REQUIRED or k in modelloop.DEFAULTS}
    logic_so = modelloop.build_logic(d / "logic")

    def one(m):
        r = modelloop.run(model, f"m{m}", d / f"lock_m{m}", LOCK_STOP, logic_so=logic_so)
        for key in ("lock_us", "band", "trim", "kv"):
            if r.get(key) is None:
                raise coedra.BenchError(f"the logic's lock run at M = {m} gave no {key} "
                                        f"({r.get('lock_note', '')})")
        return r

    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {m: pool.submit(one, m) for m in M_RANGE}
        return {m: f.result() for m, f in runs.items()}


# ------------------------------------------------------------------ transfer function's check
def phase_ic(duty, t_edge):
    """Initial (x, y) of divosc so that its divided edge falls at T_EDGE and every TREF on."""
    phase = math.pi / 2 - math.pi * duty - 2 * math.pi * FREF * t_edge
    return math.cos(phase / DIV_K), math.sin(phase / DIV_K)


def step_deck(corner, params, band, code, name, t_step):
    n = STEP_N
    vlock, kv, kv2 = loop_tf.lock_point(loop_tf.band_curve(params, band), n * FREF)
    icp = loop_tf.pump_current(params, code)
    duty = 3 / 7
    x0, y0 = phase_ic(duty, STEP_TD + 25e-12)
    t_rel = STEP_TD + STEP_RELEASE_CYCLES * TREF + TREF / 2 + 0.25e-9
    ps = lambda x: f"{x * 1e12:.1f}p"  # noqa: E731
    values = dict(
        n=n, step_ps=f"{STEP_PS:g}", t_step=f"{t_step:.12g}", tag=corner.tag,
        model=coedra.ROOT / "model", vdd=f"{corner.vdd:g}", vmid=f"{corner.vdd / 2:g}",
        td=f"{STEP_TD:g}", td_step=f"{STEP_TD + STEP_PS * 1e-12:.6g}",
        pw=f"{TREF / 2 - 50e-12:.6g}", tref=f"{TREF:g}", t_rel=f"{t_rel:.6g}",
        t_rel_end=f"{t_rel + 50e-12:.6g}", vlock=f"{vlock:.6f}", icp=f"{icp:.6g}",
        ifvc=f"{icp / params['fvc_ratio']:.6g}", serr=f"{params['fvc_serr']:g}",
        cs=f"{params['cs']:.5g}", ch=f"{params['ch']:.5g}", cf=f"{params['cf']:.5g}",
        cc=f"{params['cc']:.5g}", ron=f"{params['ron']:.4g}", f0=f"{FREF:.9g}",
        kv=f"{kv / n:.6g}", kv2=f"{kv2 / n:.6g}", duty=f"{duty:.5f}", x0=f"{x0:.9f}",
        y0=f"{y0:.9f}", tpi=ps(params["tpi"]), name=name,
        t_stop=f"{step_stop():.12g}", maxstep=STEP_MAXSTEP)
    values.update({k: ps(params[k]) for k in ("pfd_tck", "pfd_trst", "ph_tff", "ph_ts", "ph_tpt",
                                              "ph_tgap1", "ph_tp1", "ph_tgap2", "ph_tp2",
                                              "ph_tclr")})
    return settle.fill("model_step.sp", **values)


def step_time():
    """The step, in a low half of the reference after STEP_AFTER_CYCLES from release."""
    return STEP_TD + (STEP_RELEASE_CYCLES + STEP_AFTER_CYCLES) * TREF + TREF / 2 + 1e-9


def step_stop():
    return step_time() + (STEP_EDGES + 1) * TREF


def step_run(corner, params, band, code, d, name, t_step):
    text = step_deck(corner, params, band, code, name, t_step)
    osdi = [OSDI / f"{k}.osdi" for k in ("cp", "fvc", "dlf", "divosc")]
    log = coedra.ngspice(text, d / "tf_step", name, timeout_s=1800, extra_osdi=osdi)
    if coedra.meas(log, "t_end") < step_stop() * (1 - 1e-9):
        raise coedra.BenchError(f"{name} run short of its stop time")
    data = settle.read(d / "tf_step" / f"{name}.dat", 2, step_stop(), f"{name} run")
    h = corner.vdd / 2
    return (lockmeas.rising_edges(data[:, 0], data[:, 1], h),
            lockmeas.rising_edges(data[:, 0], data[:, 2], h))


def step_check(corner, params, band, code, d):
    """The behavioural loop's response to the reference step (stepped run less the unstepped one,
    edge by edge) against the transfer function's: the largest difference as % of the step."""
    ts = step_time()
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(step_run, corner, params, band, code, d, name, t)
                for name, t in (("stepped", ts), ("unstepped", 1.0))]
        (ref_s, div_s), (ref_u, div_u) = (r.result() for r in runs)
    _, off_s = lockmeas.window_offsets(ref_s, div_s, ts, step_stop())
    _, off_u = lockmeas.window_offsets(ref_u, div_u, ts, step_stop())
    n = min(len(off_s), len(off_u), STEP_EDGES)
    if n < STEP_EDGES - 1:
        raise coedra.BenchError(f"step check: {n} divided edges after the step")
    resp = off_s[:n] - off_u[:n]
    pred = loop_tf.release(loop_tf.trimmed(params, STEP_N, band, code), -STEP_PS * 1e-12, n)
    err = np.abs(resp - pred)
    _, off0 = lockmeas.window_offsets(ref_u, div_u, ts - 100e-9, ts)
    with open(d / "tf_step.csv", "w") as fh:
        fh.write("edge,model_ps,tf_ps\n")
        for k in range(n):
            fh.write(f"{k},{resp[k] * 1e12:.3f},{pred[k] * 1e12:.3f}\n")
    return {"error_pct": float(np.max(err)) / (STEP_PS * 1e-12) * 100,
            "error_edge": int(np.argmax(err)), "lock_offset": float(np.mean(off0)),
            "first": float(resp[0])}


# ------------------------------------------------------------------ bench
def build_model():
    import subprocess
    r = subprocess.run(["make", "-s", "-C", str(coedra.ROOT), "model"], capture_output=True,
                       text=True)
    if r.returncode != 0:
        raise coedra.BenchError(f"make model failed:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    for k in ("cp", "fvc", "dlf", "divosc"):
        if not (OSDI / f"{k}.osdi").exists():
            raise coedra.BenchError(f"missing {OSDI / k}.osdi")


def run(corner):
    build_model()
    d = coedra.rundir(BENCH, corner)
    fig = coedra.figure
    vdd = corner.vdd

    # filter, then vpre and the start-up into its load
    caps = settle.filter_caps(corner, d, corner.vdd / 2)
    c_load = sum(caps[k] for k in ("c_vs", "c_vctrl", "c_cf", "c_cc"))
    start = start_run(corner, d, c_load)

    # ring beside the pump and the detector's runs
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        f_ring = pool.submit(timed, ring_runs, corner, start["vmid"], start["vlo"], start["vhi"])
        pump, wall_pump = timed(pump_run, corner, d, start["vmid"])
        logic, wall_logic = timed(logic_run, corner, d)
        ring, wall_ring = f_ring.result()

    a, b, c, bank_err = bank_law(ring["mid"])
    kr1, kr2, kr_err = relative_curve(ring["curves"], start["vmid"], vdd)
    slope = kr1 + 2 * kr2 * (start["vmid"] - vdd / 2)
    d0, tau, rms = start_fit(start["t"], slope * start["lag"], T_EN + T_COUNT - 0.1e-6)
    _, tau_pre = loop_tf.worst(start["taus"])
    icp0 = pump[0]["icp"]
    params = {
        "vdd": vdd, "bank_a": a, "bank_b": b, "bank_c": c, "kr1": kr1, "kr2": kr2,
        "icp0": icp0, **{f"icp_w{k}": pump[1 << k]["icp"] - icp0 for k in range(5)},
        "fvc_ratio": pump[16]["icp"] / pump[16]["ifvc"], "tpi": logic["tpi"], "fvc_serr": 0.0,
        "cs": caps["c_vs"], "ch": caps["c_vctrl"], "cf": caps["c_cf"], "cc": caps["c_cc"],
        "ron": caps["ron"], "vmid": start["vmid"], "vlo": start["vlo"], "vhi": start["vhi"],
        "rvpre": tau_pre / c_load,
        **{k: logic[k] for k in ("pfd_tck", "pfd_trst", "ph_tff", "ph_ts", "ph_tpt", "ph_tgap1",
                                 "ph_tp1", "ph_tgap2", "ph_tp2", "ph_tclr")},
        "start_d0": d0, "start_tau": tau,
        "band_chosen": {str(m): k for m, k in ring["chosen"].items()},
        "curves": {str(k): [[v, f] for v, f in pts] for k, pts in ring["curves"].items()},
    }
    (d / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # the figures measured
    for k in ("c_vs", "c_vctrl", "c_cf", "c_cc"):
        fig(f"{k}_pf", caps[k] * 1e12)
    fig("ron_ohm", caps["ron"])
    fig("preset_load_pf", c_load * 1e12)
    for k in ("vmid", "vlo", "vhi"):
        fig(f"{k}_v", start[k], "{:.5f}")
    for k, v in start["taus"].items():
        fig(f"vpre_tau_{k}_ns", v * 1e9)
    fig("rvpre_ohm", params["rvpre"])
    fig("itune_ua", start["itune"] * 1e6)
    fig("itune_gm_ua_per_v", start["gm"] * 1e6)
    k_count = np.argmin(np.abs(start["t"] - (T_EN + T_COUNT)))
    fig("start_err_count_pct", 100 * slope * start["lag"][k_count])
    fig("start_d0_pct", d0 * 100)
    fig("start_tau_us", tau * 1e6)
    fig("start_fit_rms_pct", rms * 100)
    for code in CODES:
        fig(f"icp_up_ua_c{code}", pump[code]["up"] * 1e6)
        fig(f"icp_dn_ua_c{code}", pump[code]["dn"] * 1e6)
    fig("icp0_ua", icp0 * 1e6)
    for k in range(5):
        fig(f"icp_w{k}_ua", params[f"icp_w{k}"] * 1e6)
    fig("icp_c31_sum_err_pct", 100 * (loop_tf.pump_current(params, 31) / pump[31]["icp"] - 1))
    fig("ifvc_ua_c16", pump[16]["ifvc"] * 1e6)
    fig("fvc_ratio", params["fvc_ratio"])
    for k in ("pfd_cell_tck", "pfd_cell_width", "pfd_tck", "pfd_trst", "ph_ts", "ph_tpt", "ph_tgap1", "ph_tp1",
              "ph_tgap2", "ph_tp2", "tpi"):
        fig(f"{k}_ps", logic[k] * 1e12)
    fig("logic_align_ps", logic["align"] * 1e12)
    fig("pt_mid_ps", logic["pt_mid"] * 1e12)
    t_pt, t_p1 = loop_tf.loop_delay(params)
    fig("loop_delay_pt", t_pt)
    fig("loop_delay_p1", t_p1)
    for k in (0, 31):
        fig(f"f_mid_b{k}_ghz", ring["mid"][k] / 1e9, "{:.5f}")
    labels = ("v20", "vlo", "vmid", "vhi", "v80")
    for k, pts in ring["curves"].items():
        for label, (_, f) in zip(labels, pts):
            fig(f"f_b{k}_{label}_ghz", f / 1e9, "{:.5f}")
    fig("bank_a_ps", a * 1e12, "{:.5g}")
    fig("bank_b_ps", b * 1e12, "{:.5g}")
    fig("bank_c_fs", c * 1e15, "{:.5g}")
    fig("bank_fit_err_pct", bank_err * 100)
    fig("kr1_per_v", kr1)
    fig("kr2_per_v2", kr2)
    fig("kr_fit_err_pct", kr_err * 100)
    fig("ring_points", len(ring["mid"]) + 4 * len(ring["curves"]), "{:d}")
    fig("ring_decks", ring["decks"], "{:d}")
    fig("ring_vce_max_v", ring["vce"][0], "{:.3f}")
    fig("run_ring_s", wall_ring, "{:.0f}")
    fig("run_pump_s", wall_pump, "{:.0f}")
    fig("run_logic_s", wall_logic, "{:.0f}")

    # band and trim: the logic's own lock runs, the prediction from the curves beside them
    pred = predicted_choice(params)
    for m in M_RANGE:
        fig(f"pred_band_m{m}", pred[m]["band"], "{:d}")
        fig(f"pred_kv_count_m{m}", pred[m]["kv"], "{:d}")
        fig(f"pred_trim_m{m}", pred[m]["trim"], "{:d}")
    locks = lock_times(params, d)
    choice = {}
    host_fails = []
    for m, r in locks.items():
        fig(f"lock_us_m{m}", r["lock_us"])
        fig(f"lock_offset_m{m}_ps", r["offset_ps"])
        fig(f"lock_band_m{m}", r["band"], "{:d}")
        fig(f"lock_kv_m{m}", r["kv"], "{:d}")
        fig(f"lock_trim_m{m}", r["trim"], "{:d}")
        fig(f"lock_host_passed_m{m}", int(bool(r["passed"])), "{:d}")
        if not r["passed"]:
            host_fails.append(f"M = {m}: " + "; ".join(r["fails"]))
        choice[m] = (int(r["band"]), int(r["trim"]))
    fig("lock_us", loop_tf.worst({m: r["lock_us"] for m, r in locks.items()})[1])

    # a band that the logic kept and the prediction did not gets its own curve
    extra = sorted({choice[m][0] for m in M_RANGE} - set(ring["curves"]))
    if extra:
        curves = band_curves(corner, extra, start["vmid"], start["vlo"], start["vhi"],
                             {k: 1 / (a + b * (31 - k) + c * (31 - k) ** 2) for k in extra})
        params["curves"].update({str(k): [[v, f] for v, f in pts] for k, pts in curves.items()})
        (d / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    fig("extra_curves", len(extra), "{:d}")
    for m in M_RANGE:
        vl, kv, _ = loop_tf.lock_point(loop_tf.band_curve(params, choice[m][0]), 4 * m * FREF)
        fig(f"vlock_m{m}_v", vl, "{:.4f}")
        fig(f"kv_lock_m{m}_mhz_per_v", kv / 1e6)

    # bandwidth and margin after trim, N = 16 and 28
    for m in (4, 7):
        band, code = choice[m]
        p = loop_tf.trimmed(params, 4 * m, band, code)
        tf = loop_tf.margins(p)
        fig(f"icp_trim_m{m}_ua", p["icp"] * 1e6)
        fig(f"fu_n{4 * m}_mhz", tf["fu_mhz"])
        fig(f"peak_n{4 * m}_db", tf["peak_db"])
        fig(f"bw_n{4 * m}_mhz", tf["bw_mhz"])
        fig(f"pm_n{4 * m}_deg", tf["pm_deg"])

    # the transfer function against the behavioural loop's own step response at N = 28
    check, wall_step = timed(step_check, corner, params, *choice[7], d)
    fig("tf_step_error_pct", check["error_pct"])
    fig("tf_step_error_edge", check["error_edge"], "{:d}")
    fig("tf_step_first_ps", check["first"] * 1e12)
    fig("tf_step_lock_offset_ps", check["lock_offset"] * 1e12)
    fig("run_tf_step_s", wall_step, "{:.0f}")
    if host_fails:
        raise coedra.BenchError("the logic's host failed its lock case: " + " | ".join(host_fails))


if __name__ == "__main__":
    coedra.main(BENCH, run)
