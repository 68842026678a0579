#!/usr/bin/env python3
"""Coedra bench "tuning": band curves of the oscillator, biased and loaded as in pll_core."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
import loop  # noqa: E402
import outbuf  # noqa: E402
import trim  # noqa: E402

BENCH = "tuning"
DECK = coedra.ROOT / "benches" / "tuning.sp"
CELLS = ["bias_gen", "vco_ctl", "vco_ring", "outbuf", "cml_div2"]
RATES = [("2g0", 2.0), ("2g5", 2.5), ("3g0", 3.0), ("3g5", 3.5)]
BANDS = list(range(32))
EDGE = [0.2, 0.8]                       # every band, fraction of vdd
FULL = [0.0, 0.35, 0.5, 0.65, 1.0]      # added for the bands near a rate
FINE = [0.35, 0.65]
STEPS = 50                              # time steps a period
SETTLE = 2.5                            # periods from the kick to the timed window
TIMED = 2                               # periods timed, in two halves
AGREE = 2e-3                            # halves' frequencies, settled
KICK = "0 0 10p 300u 40p 300u 50p 0"    # one 9 fC kick into the first stage
GROUP = 16                              # points a deck
RAMP = 2e-9                             # supply ramp, as the whole-loop bench once had it
RAMP_STOP = 20e-9
RAMP_STEP = 20e-12
RAMP_BANDS = [24, 31]                   # bits 4 and 3 set, and all set
CLK_SETTLE = 3e-9                       # clock deck at the 3.5 GHz band
CLK_WINDOW = 2e-9
CLK_STEP = 2e-12
LOOP_WINDOW = (22e-9, 32e-9)            # after the loop deck's last kick
EN_LOW = [(0, 0.0), (31, 1.0)]          # (band, vctrl over vdd) of the en-low operating points
VCE_LIMIT = 1.6                         # npn13G2's collector to emitter limit


def header_at(corner, temp):
    """The corner's model header with its temperature replaced."""
    text = re.sub(r"^\s*\.temp\b.*$", "", corner.header_text, flags=re.M | re.I)
    text = re.sub(r"^(\s*\.options?\b.*?)\btemp\s*=\s*\S+", r"\1", text, flags=re.M | re.I)
    return text + f"\n.temp {temp:g}\n"


def netlist():
    return coedra.cells(CELLS)


def vce_list(cells, full_div2):
    """(device, expression) for every npn of the deck."""
    out = []
    for sub, inst, nodes in [
            ("bias_gen", "xbias", ["en", "0", "0", "icp_ref", "i_ring", "i_ctl", "i_div", "i_buf",
                                   "vpre", "enhb", "vdd", "vcc", "0"]),
            ("vco_ring", "xring", ["tune", "band4", "band3", "band2", "band1", "band0", "outp",
                                   "outn", "i_ring", "enhb", "vcc", "0"]),
            ("outbuf", "xbuf", ["outp", "outn", "clk_p", "clk_n", "i_buf", "vcc", "0"]),
            ("cml_div2", "xd1", ["outp", "outn", "d1p", "d1n", "i_div", "vcc", "0"])] + (
            [("cml_div2", "xd2", ["d1p", "d1n", "d2p", "d2n", "i_div", "vcc", "0"])]
            if full_div2 else []):
        out += [(f"{inst}.{n.lower()}", e) for n, e in coedra.npn_vce(cells, sub, inst, nodes)]
    return out


def bank_devices(cells):
    """(device, [d, g, s, b] nodes) of every thin-oxide MOS in the ring."""
    m = re.search(r"^\.subckt\s+vco_ring\s+(.*?)$(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not m:
        raise coedra.BenchError("vco_ring not in netlist")
    ports, nodes = m.group(1).split(), ["tune", "band4", "band3", "band2", "band1", "band0",
                                        "outp", "outn", "i_ring", "enhb", "vcc", "0"]
    if len(ports) != len(nodes):
        raise coedra.BenchError(f"vco_ring: {len(ports)} ports, {len(nodes)} nodes given")
    pmap = dict(zip(ports, nodes))
    out = []
    for line in m.group(2).splitlines():
        f = line.split()
        if len(f) > 5 and f[0].upper().startswith("XM") and "sg13_lv_" in f[5]:
            out.append((f"xring.{f[0].lower()}",
                        [pmap.get(n, f"xring.{n}") for n in f[1:5]]))
    if not out:
        raise coedra.BenchError("no thin-oxide device found in vco_ring")
    return out


def deck(corner, temp, band, points, name, kick, ramp=None, full_div2=True, measures="",
         saves="v(outp) v(outn)", nodeset="", op_print="", method="trap", enabled=True):
    """benches/tuning.sp for one oscillator, one run for each (vctrl, tstop, step) of POINTS on
    BAND, or (vctrl, tstop, step, band) on a band of its own; RAMP ramps every supply and pin
    from 0 (one point). Not ENABLED, en is held at 0 V and only OP_PRINT runs."""
    lvl = (lambda v: f"{v:g}") if ramp is None else (lambda v: f"PWL(0 0 {ramp:.4g} {v:g})")
    bands = [p[3] if len(p) > 3 else band for p in points]
    pins = {f"band{4 - k}": lvl(corner.vdd if b else 0)
            for k, b in enumerate(coedra.bits(bands[0], 5))}
    per_point = {f"b{4 - k}s": " ".join(f"{corner.vdd * coedra.bits(b, 5)[k]:g}" for b in bands)
                 for k in range(5)}
    if full_div2:
        div2 = "xd2 d1p d1n d2p d2n i_div vcc 0 cml_div2"
    else:
        div2 = ("* its input diode alone\n"
                "xqd2 i_div i_div ed2 0 0 npn13G2_5t Nx=1\n"
                "xrd2 ed2 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0")
    vcs = " ".join(f"{p[0]:.5f}" for p in points)
    return DECK.read_text().format(
        band=" ".join(sorted({str(b) for b in bands}, key=int)), vctrl=vcs,
        tag=f"{corner.name}_t{temp:g}",
        start=("supplies ramped from 0" if ramp else "from the operating point" if enabled
               else "en low, operating point only"),
        header=header_at(corner, temp), cells=netlist(), vdd_src=lvl(corner.vdd),
        en_src=lvl(corner.vdd) if enabled else "0",
        vcc_src=lvl(corner.vcc), vctrl_src=lvl(points[0][0]), second_divider=div2, kick=kick,
        vctrls=vcs, tstops=" ".join(f"{p[1]:.6g}" for p in points),
        steps=" ".join(f"{p[2]:.4g}" for p in points),
        index=" ".join(str(k) for k in range(len(points))) if enabled else "",
        fixed="* " if ramp else "", measures=measures, name=name, saves=saves,
        nodeset=nodeset, op_print=op_print, method=method, **pins, **per_point)


def oscillate(corner, temp, band, points, name, kick, bench=BENCH, vce_of="", extra="",
              partial=False, **kw):
    """Run one deck; for each point the columns of its wrdata, and (largest vce, device) of the
    npn whose names begin with VCE_OF. With PARTIAL a stop on "timestep too small" leaves None
    for each point that did not reach its end (ngspice goes on with the next point)."""
    full = kw.get("full_div2", True)
    vces = [x for x in vce_list(netlist(), full) if x[0].startswith(vce_of)]
    meas = [f"  let x_{k} = {e}\n  meas tran vce_{k} max x_{k}" for k, (_, e) in enumerate(vces)]
    rd = coedra.rundir(bench, corner, name)
    stop = None
    try:
        log = coedra.ngspice(deck(corner, temp, band, points, name, kick,
                                  measures="\n".join(meas + [extra]), **kw), rd, name=name)
    except coedra.BenchError as e:
        path = rd / f"{name}.log"
        log = path.read_text() if path.exists() else ""
        stop = re.search(r"^.*timestep too small.*$", log, re.M | re.I)
        if not stop:
            raise
        stop = f"{name}: {stop.group(0).strip()}"
        if not partial:
            raise coedra.BenchError(stop) from e
    out = []
    for k, p in enumerate(points):
        path = rd / f"{name}.{k}"
        data = coedra.read_wrdata(path) if path.exists() else None
        if path.exists():
            path.unlink()                                           # no waveforms kept
        if stop and (data is None or data[-1, 0] < p[1] * (1 - 1e-6) - 1e-12):
            out.append(None)
            continue
        if data is None:
            raise coedra.BenchError(f"no waveform {path}")
        coedra.reached(data[:, 0], p[1], f"{name} point {k}")
        out.append(data)
    vmax = (0.0, "")
    done = sum(d is not None for d in out)
    for k, (dev, _) in enumerate(vces):
        vals = re.findall(rf"^\s*vce_{k}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if len(vals) < done or (not stop and len(vals) != len(points)):
            raise coedra.BenchError(f"{name}: measure vce_{k} missing or failed")
        v = max((float(x) for x in vals), default=0.0)
        if v > vmax[0]:
            vmax = (v, dev)
    return (out, vmax, log) if (extra or kw.get("op_print")) else (out, vmax)


def en_low(corner, temp, bench=BENCH):
    """Every npn's largest vce over the operating points of EN_LOW with vcc up and en low, so
    that no tail carries current; [(volts, device)], largest first."""
    vces = vce_list(netlist(), True)
    names = " ".join(f"vce_{k}" for k in range(len(vces)))
    lets = "\n".join(f"let vce_{k} = {e}" for k, (_, e) in enumerate(vces))
    steps = []
    for band, frac in EN_LOW:
        pins = "\n".join(f"alter vband{4 - k} dc = {corner.vdd * b:g}"
                         for k, b in enumerate(coedra.bits(band, 5)))
        steps.append(f"alter vctl dc = {frac * corner.vdd:g}\n{pins}\nop\n{lets}\n"
                     f"print {names}")
    name = "en_low"
    band, frac = EN_LOW[0]
    log = coedra.ngspice(deck(corner, temp, band, [(frac * corner.vdd, 0, 0)], name, "0 0",
                              op_print="\n".join(steps), enabled=False),
                         coedra.rundir(bench, corner, name), name=name)
    out = []
    for k, (dev, _) in enumerate(vces):
        vals = re.findall(rf"^\s*vce_{k}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M | re.I)
        if len(vals) != len(EN_LOW):
            raise coedra.BenchError(f"{name}: vce_{k} ({dev}) printed {len(vals)} times, "
                                    f"not {len(EN_LOW)}")
        out.append((max(float(x) for x in vals), dev))
    return sorted(out, reverse=True)


def rising(t, x):
    """Rising zero crossings of x, linearly interpolated."""
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def timed(cross, name):
    """(frequency, first half's over second half's less 1) of crossings, GHz."""
    if len(cross) < 3:
        raise coedra.BenchError(f"{name}: {len(cross)} rising crossings in the timed window")
    n = len(cross) - 1
    h = n // 2
    f1 = h / (cross[h] - cross[0])
    f2 = (n - h) / (cross[n] - cross[h])
    return n / (cross[n] - cross[0]) / 1e9, f1 / f2 - 1


def loop_frequency(corner, band, vctrl, temp=None, bench=BENCH):
    """Frequency (GHz) of the ring on BAND at VCTRL volts with the whole-loop deck's bias, loads,
    start and step: the operating point with en high, its kicks, its maximum step."""
    temp = corner.temp if temp is None else temp
    kicks = " ".join(f"{t}n 0 {t}.05n 100u {t}.15n 100u {t}.2n 0"
                     for t in range(1, int(loop.KICK_END * 1e9), 5))
    step = float(loop.MAXSTEP.rstrip("p")) * 1e-12
    name = f"loop_b{band:02d}"
    (d,), _ = oscillate(corner, temp, band, [(vctrl, LOOP_WINDOW[1], step)], name, kicks,
                        bench=bench)
    c = rising(d[:, 0], d[:, 1] - d[:, 2])
    f, dev = timed(c[(c >= LOOP_WINDOW[0]) & (c <= LOOP_WINDOW[1])], name)
    if abs(dev) > AGREE:
        raise coedra.BenchError(f"{name}: not settled ({dev:+.2%} between the halves)")
    return f


def bias_nodes(cells):
    """Internal nodes of bias_gen as seen from the deck (xbias.NAME)."""
    m = re.search(r"^\.subckt\s+bias_gen\s+(.*?)$(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not m:
        raise coedra.BenchError("bias_gen not in netlist")
    ports = set(m.group(1).split())
    nodes = set()
    for line in m.group(2).splitlines():
        f = line.split()
        if f and f[0][0] in "XxMmRrCcQq":
            nodes |= {n for n in [x for x in f[1:] if "=" not in x][:-1] if n not in ports}
    return sorted(f"xbias.{n}" for n in nodes)


class Sim:
    """One oscillator a deck (oscillators side by side would share every time step), one run
    from the operating point for each band and control voltage, up to GROUP runs a deck."""

    def __init__(self, corner, bench=BENCH):
        self.corner = corner
        self.bench = bench
        self.n = 0
        self.vce = (0.0, "")
        self.nodesets = {}

    def keep_vce(self, v):
        if v[0] > self.vce[0]:
            self.vce = v

    def window(self, guess, slack):
        per = slack / (0.95 * guess * 1e9)
        return per, (SETTLE + TIMED + 0.5) * per, 1 / (STEPS * guess * 1e9)

    def settled(self, d, per, name):
        c = rising(d[:, 0], d[:, 1] - d[:, 2])
        c = c[c >= SETTLE * per]
        f, dev = timed(c, name)
        if len(c) < TIMED + 1 or abs(dev) > AGREE:
            raise coedra.BenchError(f"{name}: {len(c) - 1} periods timed, halves differ "
                                    f"by {dev:+.3%}")
        return f

    def run(self, temp, pts, name, **kw):
        """oscillate() at TEMP with bias_gen's nodeset; the first deck at a temperature prints
        the operating point of bias_gen's nodes for the decks after it."""
        if temp not in self.nodesets:
            nodes = bias_nodes(netlist())
            res = oscillate(self.corner, temp, pts[0][3], pts, name, KICK, bench=self.bench,
                            full_div2=False, op_print="op\nprint " + " ".join(
                                f"v({n})" for n in nodes), **kw)
            found = dict(re.findall(r"^v\((xbias\.[^)\s]+)\)\s*=\s*([-+0-9.eE]+)\s*$",
                                    res[2], re.M | re.I))
            if len(found) != len(nodes):
                raise coedra.BenchError(f"{name}: bias_gen's operating point not printed")
            self.nodesets[temp] = "\n".join(f".nodeset v({n})={float(v):.6g}"
                                             for n, v in found.items())
            return res[:2]
        return oscillate(self.corner, temp, pts[0][3], pts, name, KICK, bench=self.bench,
                         full_div2=False, nodeset=self.nodesets[temp], **kw)

    def points(self, temp, items, tag):
        """{(band, frac): GHz} for ITEMS [(band, frac, guess GHz)], GROUP runs a deck. A run
        stopped by "timestep too small" is rerun alone (point()), the deck's others are kept."""
        out = {}
        if temp not in self.nodesets and items:
            b, fr, g = items[0]
            out[(b, fr)] = self.point(temp, b, fr, g, tag)
            items = items[1:]
        for k in range(0, len(items), GROUP):
            chunk = items[k:k + GROUP]
            self.n += 1
            name = f"{tag}_{self.n:03d}"
            win = [self.window(g, 1.0) for _, _, g in chunk]
            pts = [(fr * self.corner.vdd, w[1], w[2], b) for (b, fr, _), w in zip(chunk, win)]
            datas, v = self.run(temp, pts, name, partial=True)
            self.keep_vce(v)
            for (b, fr, g), w, d in zip(chunk, win, datas):
                try:
                    if d is None:
                        raise coedra.BenchError(f"{name}: band {b} at {fr:g} vdd stopped")
                    out[(b, fr)] = self.settled(d, w[0], name)
                except coedra.BenchError:
                    out[(b, fr)] = self.point(temp, b, fr, g, tag, slack=2.0 if d is not None
                                              else 1.0)
        return out

    def point(self, temp, band, frac, guess, tag, slack=1.0, method="trap", fine=1):
        """GHz of BAND at FRAC vdd alone, its window stretched by SLACK, its step divided by
        FINE."""
        self.n += 1
        name = f"{tag}_b{band:02d}_{self.n:03d}"
        per, tstop, step = self.window(guess, slack)
        try:
            (d,), v = self.run(temp, [(frac * self.corner.vdd, tstop, step / fine, band)], name,
                               method=method)
        except coedra.BenchError as e:
            # A numerical stop gets one more try with a smaller step, then one with gear, then
            # gear at half the step: trap met NaN in a self-heating npn's temperature limiting at
            # tt and 105 C on band 0, and gear met it in bias_gen's xq1 at ff_cold and 105 C.
            if "timestep too small" not in str(e).lower() or fine > 1:
                raise
            if method == "gear":
                return self.point(temp, band, frac, guess, tag, slack, method="gear", fine=2)
            if slack < 1.5:
                return self.point(temp, band, frac, 1.3 * guess, tag, slack * 1.6)
            return self.point(temp, band, frac, guess, tag, slack, method="gear")
        self.keep_vce(v)
        try:
            return self.settled(d, per, name)
        except coedra.BenchError as e:
            if slack >= 4:
                raise coedra.BenchError(f"band {band} at vctrl = {frac:g} vdd does not settle "
                                        f"({e})")
            return self.point(temp, band, frac, guess, tag, slack * 2, method=method,
                              fine=fine)


def trim_code(corner, band, n, bench=BENCH):
    """The pump code that the logic's trim rule gives at divide ratio N from Kv of BAND (its 3.5
    GHz band) counted at vlo and vhi, as its calibration counts them; prints both and returns
    (code, the Sim that counted)."""
    sim = Sim(corner, bench=bench)
    vmid = corner.vdd / 2
    lo, hi = (vmid - trim.KV_SPAN / 2) / corner.vdd, (vmid + trim.KV_SPAN / 2) / corner.vdd
    f = sim.points(corner.temp, [(band, lo, 3.3), (band, hi, 3.7)], "kv")
    try:
        kv = trim.kv_counted(f[(band, lo)] * 1e9, f[(band, hi)] * 1e9)
        code = trim.code(kv, n)
    except ValueError as e:
        raise coedra.BenchError(str(e))
    coedra.figure("kv_counted_mhz_per_v", kv / 1e6)
    coedra.figure("trim_code", code, "{:d}")
    return code, sim


def pilot(sim, temp):
    """Bands 31 and 0 at mid control: a model 1/f = a + b (31 - band) sets each deck's windows."""
    f31 = sim.point(temp, 31, 0.5, 5.0, "pilot", slack=1.3)
    f0 = sim.point(temp, 0, 0.5, 1.0, "pilot", slack=1.3)
    a, b = 1 / f31, (1 / f0 - 1 / f31) / 31

    def guess(band):
        return lambda fr: (1 + 0.38 * (fr - 0.5)) / (a + b * (31 - band))
    return guess, {(31, 0.5): f31, (0, 0.5): f0}


def vc_for(curve, f):
    """Interpolated control (fraction of vdd) where a monotonic curve [(frac, f)] reaches f, or
    a linear extrapolation from the end segment when outside (so |vc - 0.5| still ranks bands)."""
    for (x0, f0), (x1, f1) in zip(curve, curve[1:]):
        if min(f0, f1) <= f <= max(f0, f1) and f1 != f0:
            return x0 + (f - f0) * (x1 - x0) / (f1 - f0)
    (x0, f0), (x1, f1) = (curve[0], curve[1]) if f < curve[0][1] else (curve[-2], curve[-1])
    return x0 + (f - f0) * (x1 - x0) / (f1 - f0)


def in_range(curve, x):
    """Frequency of a curve at control fraction x (linear interpolation)."""
    for (x0, f0), (x1, f1) in zip(curve, curve[1:]):
        if x0 <= x <= x1:
            return f0 + (f1 - f0) * (x - x0) / (x1 - x0)
    raise ValueError(x)


def near_bands(f):
    """Bands that can be chosen for a rate, from their 0.2 and 0.8 points: for each rate the two
    whose control for it is nearest 50 % and the one whose mid frequency is nearest the rate."""
    out = set()
    for _, rate in RATES:
        chord = {b: [(0.2, f[(b, 0.2)]), (0.8, f[(b, 0.8)])] for b in BANDS}
        out |= set(sorted(BANDS, key=lambda b: abs(vc_for(chord[b], rate) - 0.5))[:2])
        out |= set(sorted(BANDS, key=lambda b: abs(in_range(chord[b], 0.5) - rate))[:1])
    return sorted(out)


def power_up(corner, band, cells):
    """Largest voltage across two terminals of any ring MOS with the supplies ramped from 0 on
    BAND; (volts, device), the largest vce, and (volts, node) of the highest bottom plate."""
    devs = bank_devices(cells)
    nodes = sorted({n for _, ns in devs for n in ns if n != "0"})
    name = f"ramp_b{band:02d}"
    (d,), v = oscillate(corner, corner.temp, band, [(0.5 * corner.vdd, RAMP_STOP, RAMP_STEP)],
                        name, "0 0", ramp=RAMP, saves=" ".join(f"v({n})" for n in nodes))
    col = {n: d[:, k + 1] for k, n in enumerate(nodes)}
    col["0"] = np.zeros(len(d))
    worst = (0.0, "")
    for dev, ns in devs:
        for i in range(4):
            for j in range(i + 1, 4):
                x = float(np.max(np.abs(col[ns[i]] - col[ns[j]])))
                if x > worst[0]:
                    worst = (x, f"{dev} {ns[i]} to {ns[j]}")
    plates = [n for n in nodes if re.fullmatch(r"xring\.x[123][pn][0-4]", n)]
    if not plates:
        raise coedra.BenchError("no bank plate found in vco_ring")
    plate = max((float(np.max(np.abs(col[n]))), n) for n in plates)
    return worst, v, plate


def clock(corner, band, vctrl, vce_of="", bench=BENCH, nodeset=""):
    """The ring on BAND at VCTRL volts into outbuf and 150 fF a side: (per side swing, rise,
    fall), the ring's frequency, the largest vce, the buffer's mean supply current."""
    name = f"clk_b{band:02d}"
    tstop = CLK_SETTLE + CLK_WINDOW
    (d,), v, log = oscillate(corner, corner.temp, band, [(vctrl, tstop, CLK_STEP)], name, KICK,
                             bench=bench, vce_of=vce_of, nodeset=nodeset,
                             extra=f"  meas tran ibuf avg i(vbuf) from={CLK_SETTLE:g} to={tstop:g}",
                             saves="v(outp) v(outn) v(clk_p) v(clk_n)")
    t = d[:, 0]
    m = t >= CLK_SETTLE
    c = rising(t[m], d[m, 1] - d[m, 2])
    f, dev = timed(c, name)
    if abs(dev) > AGREE:
        raise coedra.BenchError(f"{name}: not settled ({dev:+.2%} between the halves)")
    sides = [outbuf.edges(t[m], d[m, k]) for k in (3, 4)]
    return sides, f, v, coedra.meas(log, "ibuf")


def run(corner):
    t0 = corner.temp
    other = -40.0 if t0 >= 100 else 105.0      # the other temperature end (105 C from 27 C)
    vdd = corner.vdd

    # every npn with vcc up and en low
    vces = en_low(corner, t0)
    for v, dev in vces:
        print(f"tuning: en low, {dev} vce {v:.3f} V", file=sys.stderr)
    over = [dev for v, dev in vces if v > VCE_LIMIT]
    coedra.figure("vce_max_en_low_v", vces[0][0], "{:.3f}")
    print(f"tuning: vce_max_en_low_v at {vces[0][1]}, {len(over)} of {len(vces)} npn above "
          f"{VCE_LIMIT:g} V", file=sys.stderr)

    sim = Sim(corner)
    guess, f = pilot(sim, t0)
    f.update(sim.points(t0, [(b, fr, guess(b)(fr)) for b in BANDS for fr in EDGE], "edge"))
    near = near_bands(f)
    todo = [(b, fr) for b in near for fr in FULL] + [(0, 0.0), (31, 1.0)]
    todo = [(b, fr, guess(b)(fr)) for b, fr in dict.fromkeys(todo) if (b, fr) not in f]
    f.update(sim.points(t0, todo, "near"))
    curves = {b: sorted((fr, v) for (bb, fr), v in f.items() if bb == b) for b in BANDS}
    rundir = coedra.rundir(BENCH, corner)
    with open(rundir / "tuning.csv", "w") as fh:
        fh.write("band,vctrl_v,f_ghz\n")
        for b in BANDS:
            for fr, fv in curves[b]:
                fh.write(f"{b},{fr * vdd:.4f},{fv:.5f}\n")
    for b in BANDS:
        c = curves[b]
        if any(c2[1] <= c1[1] for c1, c2 in zip(c, c[1:])):
            print(f"tuning: band {b} is not monotonic in vctrl: {c}", file=sys.stderr)

    # nearest band: the one whose control for the rate is closest to 50 %
    chosen = {}
    for key, rate in RATES:
        b = min(near, key=lambda bb: abs(vc_for(curves[bb], rate) - 0.5))
        vc = 100.0 * vc_for(curves[b], rate)
        chosen[key] = (b, vc)
        coedra.figure(f"vc_{key}_pct", vc, "{:.2f}")
        coedra.figure(f"margin_{key}_pct", min(vc - 20.0, 80.0 - vc), "{:.2f}")
        coedra.figure(f"band_{key}", b, "{:d}")
    for b in BANDS[:-1]:
        lo1, hi1 = in_range(curves[b], 0.2), in_range(curves[b], 0.8)
        lo2, hi2 = in_range(curves[b + 1], 0.2), in_range(curves[b + 1], 0.8)
        both = max(0.0, min(hi1, hi2) - max(lo1, lo2))
        coedra.figure("overlap_pct", 100.0 * both / min(hi1 - lo1, hi2 - lo2), "{:.2f}")
    coedra.figure("fmax_ghz", curves[31][-1][1], "{:.4g}")
    coedra.figure("fmin_ghz", curves[0][0][1], "{:.4g}")
    b, vc = chosen["3g5"]
    x = vc / 100.0
    c = curves[b]
    for (x0, f0), (x1, f1) in zip(c, c[1:]):
        if x0 <= x <= x1 or (x < c[0][0] and x0 == c[0][0]) or (x > c[-1][0] and x1 == c[-1][0]):
            coedra.figure("kv_3g5_ghz_per_v", (f1 - f0) / ((x1 - x0) * vdd), "{:.4g}")
            break

    # the output clock at the 3.5 GHz band and its control, and the ring's frequency there
    sides, f_clk, v, _ = clock(corner, b, x * vdd, nodeset=sim.nodesets[t0])
    sim.keep_vce(v)
    coedra.figure("f_3g5_ghz", f_clk, "{:.4f}")
    for side, (sw, rise, fall) in zip(("p", "n"), sides):
        coedra.figure(f"clk_swing_{side}_mv", 1e3 * sw, "{:.1f}")
    coedra.figure("clk_swing_mv", 1e3 * min(s[0] for s in sides), "{:.1f}")
    coedra.figure("clk_rise_ps", 1e12 * max(s[1] for s in sides), "{:.1f}")
    coedra.figure("clk_fall_ps", 1e12 * max(s[2] for s in sides), "{:.1f}")

    # bank devices through a supply ramp with band bits set
    # and every npn's largest vce there, apart from the running oscillator's
    # (the band pins and gate dividers sit at vdd and 0.48 vcc, so bank_vmax_v is at least the
    # supply; the plates' own peak is printed beside it)
    worst, vramp, plate = (0.0, ""), (0.0, ""), (0.0, "")
    cells = netlist()
    for rb in RAMP_BANDS:
        w, v, pl = power_up(corner, rb, cells)
        coedra.figure(f"bank_vmax_b{rb}_v", w[0], "{:.3f}")
        worst = max(worst, w)
        vramp = max(vramp, v)
        plate = max(plate, pl)
    coedra.figure("bank_vmax_v", worst[0], "{:.3f}")
    coedra.figure("bank_plate_max_v", plate[0], "{:.3f}")
    coedra.figure("vce_ramp_max_v", vramp[0], "{:.3f}")
    print(f"tuning: bank_vmax_v at {worst[1]}, bank_plate_max_v at {plate[1]}, vce_ramp_max_v at "
          f"{vramp[1]}", file=sys.stderr)

    # drift: the bands chosen by the search rule here (frequency at vdd/2 nearest the rate),
    # simulated at the other temperature end
    search = {key: min(near, key=lambda bb: abs(in_range(curves[bb], 0.5) - rate))
              for key, rate in RATES}
    for key, rate in RATES:
        coedra.figure(f"search_vc_{key}_pct", 100.0 * vc_for(curves[search[key]], rate), "{:.2f}")
        coedra.figure(f"search_band_{key}", search[key], "{:d}")
    pts = sorted(EDGE + FINE + [0.5])
    fd = sim.points(other, [(b, fr, guess(b)(fr)) for b in sorted(set(search.values()))
                            for fr in pts], f"drift{other:g}")
    with open(rundir / "drift.csv", "w") as fh:
        fh.write(f"# bands chosen at {t0:g} C, simulated at {other:g} C\nband,vctrl_v,f_ghz\n")
        for p in sorted(fd):
            fh.write(f"{p[0]},{p[1] * vdd:.4f},{fd[p]:.5f}\n")
    for key, rate in RATES:
        b = search[key]
        cd = sorted((fr, fd[(b, fr)]) for fr in pts)
        coedra.figure(f"drift_vc_{key}_pct", 100.0 * vc_for(cd, rate), "{:.2f}")
        coedra.figure(f"drift_band_{key}", b, "{:d}")
    coedra.figure("vce_max_v", sim.vce[0], "{:.3f}")
    print(f"tuning: vce_max_v at {sim.vce[1]}", file=sys.stderr)
    coedra.figure("decks", sim.n + 2 + len(RAMP_BANDS), "{:d}")


if __name__ == "__main__":
    coedra.main(BENCH, run)
