"""The sampled loop of architecture section 3, one update a reference cycle, in numpy."""
import math

import numpy as np

FREF = 125e6
TREF = 1 / FREF

# Plan's nominal figures (architecture, sections 2 and 3) at 3.5 GHz, N = 28
NOMINAL = dict(icp=75e-6, kv=0.33 * 3.5e9, f0=3.5e9, cs=3e-12, ch=3e-12, cf=2.1e-12, cc=96e-12,
               delay=0.3, delay_p1=None, ron=0.0, tpt=1.1e-9, tp1=1.45e-9, tp2=1.45e-9,
               servo_gain=0.0, servo_tau=60e-9, servo_gt=0.02e-12)


def plan(**changes):
    """The nominal loop with CHANGES."""
    p = dict(NOMINAL)
    for key in changes:
        if key not in p:
            raise KeyError(f"no loop figure {key}")
    p.update(changes)
    return p


def shared(n, i, j, ci, cj, ron, t_on):
    """The matrix of states I and J, on CI and CJ, joined by a switch of RON for T_ON: their
    difference falls by exp(-T_ON / (RON Cser)), and by all of it with RON = 0."""
    left = math.exp(-t_on * (ci + cj) / (ron * ci * cj)) if ron > 0 else 0.0
    m = np.eye(n)
    x = 1.0 - left
    m[i, i], m[i, j] = 1 - x * cj / (ci + cj), x * cj / (ci + cj)
    m[j, i], m[j, j] = x * ci / (ci + cj), 1 - x * ci / (ci + cj)
    return m


def cycle(p):
    """Matrices of one reference cycle: s' = A s + B e and y = C s + D e.

    s is (vs, vh, vf, vc, x), each from its lock value: the sampling node, the holding node
    (vctrl), the flying capacitor, the integral capacitor and the FVC servo's error on vo. e is
    the divided edge's lateness (s). y is the divided phase gained over the cycle (s), so that
    e' = e - y. The FVC servo follows vs on vo by servo_gain (1 + Cvr/Cint when the replica's
    capacitor returns to vss), loses servo_tau's share of its error each cycle, and puts
    servo_gt x of charge into vs each cycle, of the sign that moves vs further."""
    cs, ch, cf, cc = p["cs"], p["ch"], p["cf"], p["cc"]
    g = p["servo_gain"]
    decay = np.exp(-TREF / p["servo_tau"])
    n = 5
    ident = np.eye(n)

    # pump phase: the pump's and the FVC's charge on Cs; vo follows vs
    pump = ident.copy()
    pump[0, 4] = p["servo_gt"] / cs
    pump[4, 4] = decay
    pump[4, :] += g * pump[0, :] - g * ident[0, :]
    pump_in = np.zeros(n)
    pump_in[0] = p["icp"] / cs
    pump_in[4] = g * pump_in[0]

    # pt: Cs and Ch share
    share = shared(n, 0, 1, cs, ch, p["ron"], p["tpt"])
    share[4, :] += g * (share[0, :] - ident[0, :])

    # p1: Ch and Cf share; p2: Cf and Cc share
    p1 = shared(n, 1, 2, ch, cf, p["ron"], p["tp1"])
    p2 = shared(n, 2, 3, cf, cc, p["ron"], p["tp2"])

    a = p2 @ p1 @ share @ pump
    b = p2 @ p1 @ share @ pump_in

    # oscillator: vctrl as before pt for DELAY of the cycle, as after pt until DELAY_P1 (by
    # default DELAY), then as after p1
    k = TREF * p["kv"] / p["f0"]
    t1 = p["delay"]
    t2 = t1 if p.get("delay_p1") is None else p["delay_p1"]
    if not 0 <= t1 <= t2 <= 1:
        raise ValueError(f"loop: delays {t1!r}, {t2!r} not in order within a cycle")
    after = p1 @ share
    c = k * (t1 * ident[1] + (t2 - t1) * (share @ pump)[1] + (1 - t2) * (after @ pump)[1])
    d = k * ((t2 - t1) * (share @ pump_in)[1] + (1 - t2) * (after @ pump_in)[1])
    return a, b, c, d


def open_loop(p, f):
    """Loop gain L at frequencies F (Hz): G(z) / (z - 1), z = exp(j 2 pi f Tref)."""
    a, b, c, d = cycle(p)
    out = []
    for fk in np.atleast_1d(f):
        z = np.exp(2j * np.pi * fk * TREF)
        g = c @ np.linalg.solve(z * np.eye(len(b)) - a, b) + d
        out.append(g / (z - 1))
    return np.array(out)


def margins(p, f=None):
    """Unity-gain frequency, phase margin (deg), closed-loop -3 dB bandwidth and peaking (dB) of
    output phase over N times reference phase."""
    if f is None:
        f = np.logspace(4, np.log10(FREF / 2) - 0.01, 4000)
    loop = open_loop(p, f)
    mag = np.abs(loop)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(k) != 1:
        raise ValueError(f"loop gain crosses unity {len(k)} times")
    k = k[0]
    w = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))
    fu = np.exp(np.log(f[k]) + w * (np.log(f[k + 1]) - np.log(f[k])))
    lu = open_loop(p, [fu])[0]
    # within -180..180: a loop of the wrong sign has a negative margin, not one above 180
    pm = (np.degrees(np.angle(lu)) + 360.0) % 360.0 - 180.0
    closed = np.abs(loop / (1 + loop))
    low = closed[0]
    j = np.nonzero(closed < low / np.sqrt(2))[0]
    if len(j) == 0:
        raise ValueError("no -3 dB point below fref/2")
    j = j[0]
    fb = f[j - 1] + (f[j] - f[j - 1]) * (closed[j - 1] - low / np.sqrt(2)) / (closed[j - 1] - closed[j])
    return dict(fu_mhz=fu / 1e6, pm_deg=pm, bw_mhz=fb / 1e6,
                peak_db=20 * np.log10(closed.max() / low))



# ---------------------------------------------------------------- the trimmed loop from the model's parameters
# The logic's counts and trim rule (architecture, section 5)
KV_CYCLES = 128
TARGET = 317
CODES = 32
# ph_tff and ph_tclr are the model's own; the gate delay is the one dlf_phase_x gives each gate
GATE = 20e-12

CAPACITORS = ("cs", "ch", "cf", "cc")
PUMP = ("icp0", "icp_w0", "icp_w1", "icp_w2", "icp_w3", "icp_w4")
DELAYS = ("pfd_tck", "pfd_trst", "ph_tff", "ph_ts", "ph_tpt")
BANK = ("bank_a", "bank_b", "bank_c", "kr1", "kr2", "vdd", "vmid")


def figure(params, key, positive=True):
    """PARAMS[KEY] as a finite float; ValueError when it is missing, not a number, or (POSITIVE)
    not above zero."""
    if key not in params:
        raise ValueError(f"loop: no parameter {key}")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"loop: parameter {key} is {value!r}, not a finite number")
    if positive and not value > 0:
        raise ValueError(f"loop: parameter {key} is {value!r}, not above zero")
    return float(value)


def kv_count(f_lo, f_hi, n, cycles=KV_CYCLES):
    """The calibration's Kv count predicted from the oscillator's frequencies (Hz) at vlo and vhi:
    divided rising edges in CYCLES reference cycles at vhi less those at vlo, each window taken
    to start just after a divided edge."""
    for name, f in (("f_lo", f_lo), ("f_hi", f_hi)):
        if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
            raise ValueError(f"kv count: {name} is {f!r}, not a frequency")
    if n not in (16, 20, 24, 28):
        raise ValueError(f"kv count: no divide ratio {n!r}")
    return math.floor(cycles * f_hi / (n * FREF)) - math.floor(cycles * f_lo / (n * FREF))


def trim_code(kv, target=TARGET):
    """The logic's pump code from its Kv count: clamp(floor(TARGET / KV) - 2, 0, 31)."""
    if isinstance(kv, bool) or not isinstance(kv, int) or kv < 1:
        raise ValueError(f"trim: Kv count {kv!r} is not a positive whole number")
    return min(CODES - 1, max(0, target // kv - 2))


def pump_current(params, code):
    """Icp (A) at trim CODE: icp0 plus the weight of each bit set."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"pump: no trim code {code!r}")
    icp = figure(params, "icp0")
    for k in range(5):
        w = figure(params, f"icp_w{k}")
        icp += w * ((code >> k) & 1)
    return icp


def band_curve(params, band):
    """[(vctrl, f)] of BAND: its measured points when params["curves"] holds them, else the bank
    law and relative curve at 0.2, vmid and 0.8 vdd."""
    curves = params.get("curves", {})
    key = str(band)
    if key in curves:
        pts = sorted((float(v), float(f)) for v, f in curves[key])
        if len(pts) < 3 or not all(math.isfinite(v) and math.isfinite(f) and f > 0 for v, f in pts):
            raise ValueError(f"loop: curve of band {band} is {curves[key]!r}")
        return pts
    b = {k: figure(params, k, positive=k not in ("bank_c", "kr2")) for k in BANK}
    if not 0 <= band <= 31:
        raise ValueError(f"loop: no band {band!r}")
    x = 31 - band
    f_mid = 1.0 / (b["bank_a"] + b["bank_b"] * x + b["bank_c"] * x * x)
    vdd = b["vdd"]
    return [(v, f_mid * (1 + b["kr1"] * (v - vdd / 2) + b["kr2"] * (v - vdd / 2) ** 2))
            for v in (0.2 * vdd, b["vmid"], 0.8 * vdd)]


def lock_point(curve, f):
    """(vctrl, Kv in Hz/V, curvature in Hz/V^2) where the curve [(v, f)] reaches F: a parabola
    through the three points nearest F's crossing. ValueError when the curve does not rise or F
    lies outside it."""
    v = np.array([p[0] for p in curve])
    y = np.array([p[1] for p in curve])
    if len(v) < 3 or np.any(np.diff(v) <= 0) or np.any(np.diff(y) <= 0):
        raise ValueError(f"lock point: the curve does not rise with vctrl: {curve}")
    if not y[0] <= f <= y[-1]:
        raise ValueError(f"lock point: {f / 1e9:.4f} GHz outside the curve's "
                         f"{y[0] / 1e9:.4f}..{y[-1] / 1e9:.4f} GHz")
    k = int(np.clip(np.searchsorted(y, f), 1, len(y) - 1))
    k0 = min(max(k - 2 if f - y[k - 1] < y[k] - f else k - 1, 0), len(y) - 3)
    c2, c1, c0 = np.polyfit(v[k0:k0 + 3], y[k0:k0 + 3], 2)
    roots = [r.real for r in np.roots([c2, c1, c0 - f]) if abs(r.imag) < 1e-12
             and v[k0] - 1e-9 <= r.real <= v[k0 + 2] + 1e-9]
    if len(roots) != 1:
        raise ValueError(f"lock point: {len(roots)} crossings of {f / 1e9:.4f} GHz")
    vl = roots[0]
    return vl, 2 * c2 * vl + c1, c2


def loop_delay(params):
    """The shares of a cycle from the edges to the middles of pt (the holding node takes the
    pump's charge) and of p1 (the holding node shares with the flying capacitor): the detector's
    pulse and reset, dlf_phase's start, and the phases' lengths and gaps."""
    t_pt = (2 * figure(params, "pfd_tck") + figure(params, "pfd_trst", positive=False)
            + figure(params, "ph_tff") + figure(params, "ph_ts", positive=False) + 2 * GATE
            + figure(params, "ph_tpt") / 2)
    t_p1 = (t_pt + figure(params, "ph_tpt") / 2 + figure(params, "ph_tgap1")
            + figure(params, "ph_tp1") / 2)
    if not 0 < t_pt < t_p1 < TREF:
        raise ValueError(f"loop: pt's and p1's middles {t_pt * 1e12:.0f} and {t_p1 * 1e12:.0f} ps "
                         "after the edges")
    return t_pt / TREF, t_p1 / TREF


def trimmed(params, n, band, code):
    """The loop's figures (plan()) at divide ratio N on BAND at trim CODE: Icp at the code, Kv at
    the lock point of the band's curve, the filter's capacitors and switches, and the phases'
    times."""
    if n not in (16, 20, 24, 28):
        raise ValueError(f"loop: no divide ratio {n!r}")
    caps = {k: figure(params, k) for k in CAPACITORS}
    _, kv, _ = lock_point(band_curve(params, band), n * FREF)
    t_pt, t_p1 = loop_delay(params)
    return plan(icp=pump_current(params, code), kv=kv, f0=n * FREF, delay=t_pt, delay_p1=t_p1,
                ron=figure(params, "ron"), tpt=figure(params, "ph_tpt"),
                tp1=figure(params, "ph_tp1"), tp2=figure(params, "ph_tp2"), **caps)


def worst(values, lower=False):
    """(key, value) of the largest value of a {key: number} dict (the least with LOWER)."""
    if not values:
        raise ValueError("worst: no values")
    for k, v in values.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"worst: {k} is {v!r}")
    key = (min if lower else max)(values, key=lambda k: values[k])
    return key, values[key]


def release(p, e0, cycles):
    """Offsets (s) of CYCLES divided edges after a release with the divided edge E0 late."""
    a, b, c, d = cycle(p)
    s = np.zeros(len(b))
    e = e0
    out = np.empty(cycles)
    for k in range(cycles):
        out[k] = e
        y = c @ s + d * e
        s = a @ s + b * e
        e = e - y
    return out


def settle(offsets, first=250e-9, step=25e-9, last=1100e-9, stop_ps=5.0):
    """The power bench's rule on offsets a cycle apart from the release: every STEP from FIRST,
    the means of the last two 100 ns windows ending a cycle before; stops at the second check in
    a row with a drift of at most STOP_PS. Returns (time, mean_ps, drift_ps) of each check and the
    stop time, or None when unsettled by LAST."""
    t = np.arange(len(offsets)) * TREF
    checks, passes = [], 0
    at = first
    while at <= last + 1e-12:
        end = at - TREF
        w1 = (t >= end - 200e-9) & (t < end - 100e-9)
        w2 = (t >= end - 100e-9) & (t < end)
        if t[-1] < end or not w1.any() or not w2.any():
            raise ValueError("offsets end before the check")
        mean = offsets[w2].mean() * 1e12
        drift = mean - offsets[w1].mean() * 1e12
        checks.append((at, mean, drift))
        passes = passes + 1 if abs(drift) <= stop_ps else 0
        if passes >= 2:
            return checks, at
        at += step
    return checks, None


def quiet(offsets, stop_ps=5.0, **kw):
    """Time of the first check from which every later check's drift is within STOP_PS."""
    checks, _ = settle(offsets, stop_ps=-1.0, **kw)
    late = [at for at, _, drift in checks if abs(drift) > stop_ps]
    if late and late[-1] >= checks[-1][0]:
        return None
    return late[-1] + (checks[1][0] - checks[0][0]) if late else checks[0][0]


# Loops compared in the note on the settling tail: tt at code 16 as measured (Icp 84.8 uA, Kv
# about 0.93 GHz/V at 3.5 GHz), the trim rule's code 22, and filters with the same area or more.
CANDIDATES = [
    ("code 16, filter as drawn", dict(icp=84.8e-6, kv=0.93e9)),
    ("code 22, filter as drawn", dict(icp=112e-6, kv=0.93e9)),
    ("code 16, Cf 1.4 pF", dict(icp=84.8e-6, kv=0.93e9, cf=1.4e-12)),
    ("code 16, Cf 1.4 pF, Cs = Ch = 2 pF", dict(icp=84.8e-6, kv=0.93e9, cf=1.4e-12, cs=2e-12, ch=2e-12)),
    ("code 22, Cc 288 pF, Cs = Ch = 2 pF", dict(icp=112e-6, kv=0.93e9, cc=288e-12, cs=2e-12, ch=2e-12)),
    ("code 22, Cc 800 pF, Cs = Ch = 2 pF", dict(icp=112e-6, kv=0.93e9, cc=800e-12, cs=2e-12, ch=2e-12)),
    ("code 22, Cc 1 uF (type I for the run)", dict(icp=112e-6, kv=0.93e9, cc=1e-6, cs=2e-12, ch=2e-12)),
    ("code 16, FVC servo coupling 7.7", dict(icp=84.8e-6, kv=0.93e9, servo_gain=7.7)),
]


# The filter as drawn (xschem/dlf.sch), and the trimmed loops at tt that it was chosen on: the code
# that the trim rule gives from Kv counted at vlo and vhi on the band (N = 16: band 12, 499.8 MHz/V,
# code 22; N = 28: band 23, 915.6 MHz/V, code 21), the pump's current at the code scaled by its
# measured 84.8 uA at code 16, and Kv at lock 0.93 GHz/V (N = 28) and 0.51 GHz/V (N = 16).
DRAWN = dict(cs=2e-12, ch=2e-12, cf=2.1e-12, cc=150e-12)
ICP_SCALE = 84.8 / 74.0
TRIMMED = [
    ("N = 16, code 22", dict(DRAWN, icp=(10 + 4 * 22) * 1e-6 * ICP_SCALE, kv=0.51e9, f0=2.0e9)),
    ("N = 28, code 21", dict(DRAWN, icp=(10 + 4 * 21) * 1e-6 * ICP_SCALE, kv=0.93e9, f0=3.5e9)),
]


def drift(offsets, end):
    """The rows' drift (ps): mean offset over the 100 ns before END less that over the 100 ns
    before those, offsets a cycle apart from the release."""
    t = np.arange(len(offsets)) * TREF
    w1 = (t >= end - 200e-9) & (t < end - 100e-9)
    w2 = (t >= end - 100e-9) & (t < end)
    if t[-1] < end - TREF or not w1.any() or not w2.any():
        raise ValueError("offsets end before the window")
    return (offsets[w2].mean() - offsets[w1].mean()) * 1e12


def chosen():
    print("| Loop | BW at 0.8x, 1x, 1.25x, MHz | PM, deg | peaking at 1x, dB | "
          "drift at 500, 600 ns, ps, largest over 0.8x to 1.25x |")
    print("|---|---|---|---|---|")
    for name, figures in TRIMMED:
        spread = [margins(plan(**dict(figures, icp=figures["icp"] * k))) for k in (0.8, 1.0, 1.25)]
        worst = [max(abs(drift(release(plan(**dict(figures, icp=figures["icp"] * k)), 0.35e-9, 100),
                               end)) for k in (0.8, 0.9, 1.0, 1.1, 1.25)) for end in (500e-9, 600e-9)]
        print(f"| {name} | " + ", ".join(f"{m['bw_mhz']:.2f}" for m in spread) + " | "
              + ", ".join(f"{m['pm_deg']:.1f}" for m in spread) + f" | {spread[1]['peak_db']:.2f} | "
              + ", ".join(f"{w:.1f}" for w in worst) + " |")


def main():
    chosen()
    print()
    print("| Loop | BW at 0.8x, 1x, 1.25x, MHz | PM, deg | settled by the rule, ns | "
          "quiet from, ns | mean / drift at 250, 300, 350 ns, ps |")
    print("|---|---|---|---|---|---|")
    for name, figures in CANDIDATES:
        spread = [margins(plan(**dict(figures, icp=figures["icp"] * k))) for k in (0.8, 1.0, 1.25)]
        offsets = release(plan(**figures), 0.35e-9, 220)
        checks, stop = settle(offsets, last=1500e-9)
        at = {round(t * 1e9): (m, d) for t, m, d in settle(offsets, stop_ps=-1.0, last=400e-9)[0]}
        q = quiet(offsets, last=1500e-9)
        print(f"| {name} | " + ", ".join(f"{m['bw_mhz']:.2f}" for m in spread) + " | "
              + ", ".join(f"{m['pm_deg']:.1f}" for m in spread) + " | "
              + ("over 1500" if stop is None else f"{stop * 1e9:.0f}") + " | "
              + ("over 1500" if q is None else f"{q * 1e9:.0f}") + " | "
              + ", ".join(f"{at[t][0]:.0f} / {at[t][1]:.0f}" for t in (250, 300, 350)) + " |")


if __name__ == "__main__":
    main()
