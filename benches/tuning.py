#!/usr/bin/env python3
"""Coedra bench "tuning": band curves of vco_ctl + vco_ring with the ring's real loads.

Rows (specification, section 2): band_2g0, band_2g5, band_3g0, band_3g5 (tuning.vc_*_pct, 20..80 %)
and band_overlap (tuning.overlap_pct, at least 15 %). One run is one corner at one temperature.

Each deck is one complete oscillator: vco_ctl driving vco_ring, whose outputs load the first
cml_div2 and the outbuf as in the chain, each biased by an ideal 100 uA from vcc (until bias_gen
exists). Its control is stepped through the points in one transient; after each step it settles,
then the periods of outp - outn left in its window (about two) are timed from the\nrising zero crossings of the waveform. (Oscillators side by side in
one deck would share every time step: the cost grows as their count squared.) A two-deck pilot
(bands 31 and 0 at vdd/2) sizes every deck's windows; a window that overruns is rerun longer, and a
band that still gives no crossings fails the bench.

Every band is run at vctrl = 0, 0.2, 0.5, 0.8 and 1.0 vdd; the chosen bands also at 0.35 and 0.65.
Figures:
  vc_RATE_pct      for 2.0, 2.5, 3.0, 3.5 GHz: the control (% of 0..vdd, interpolated) at which the
                   nearest band reaches the rate; nearest = the band whose control is closest to 50 %
  margin_RATE_pct  min(vc - 20, 80 - vc)
  band_RATE        the chosen band's code
  overlap_pct      each adjacent pair (31 lines): the span both bands cover with vctrl in 0.2..0.8
                   vdd, as % of the narrower band's span there (0 if none)
  fmax_ghz         band 31 at vctrl = vdd; fmin_ghz: band 0 at vctrl = 0
  kv_3g5_ghz_per_v the slope of the 3.5 GHz band's curve where it reaches 3.5 GHz
  drift_vc_RATE_pct the band the search would choose here (frequency at vdd/2 nearest the rate),
                   simulated at the other temperature end (-40 <-> 105 C; 105 C from 27 C): the
                   control it needs there, % of 0..vdd (should lie in 20..80); drift_band_RATE its code
Writes tuning.csv (band, vctrl_v, f_ghz) and drift.csv in the run folder.
"""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402

BENCH = "tuning"
RATES = [("2g0", 2.0), ("2g5", 2.5), ("3g0", 3.0), ("3g5", 3.5)]
FRACS = [0.0, 0.2, 0.5, 0.8, 1.0]                    # vctrl points for every band, fraction of vdd
FINE = [0.35, 0.65]                                   # added for the chosen bands
BANDS = list(range(32))
PERIODS = 4.1                                         # simulated: start-up, then timed
SKIP = 1                                              # rising crossings skipped (start-up)
CELLS = ["vco_ctl", "vco_ring", "cml_div2", "outbuf", "bias_gen"]


def header_at(corner, temp):
    """The corner's model header with its temperature replaced."""
    text = re.sub(r"^\s*\.temp\b.*$", "", corner.header_text, flags=re.M | re.I)
    text = re.sub(r"^(\s*\.options?\b.*?)\btemp\s*=\s*\S+", r"\1", text, flags=re.M | re.I)
    return text + f"\n.temp {temp:g}\n"


def deck(corner, temp, band, frac, guess, slack):
    """One oscillator (vco_ctl, vco_ring, cml_div2, outbuf) on BAND at vctrl = FRAC vdd, started
    by a kick; GUESS is its expected frequency (GHz), SLACK stretches the run."""
    vdd, vcc = corner.vdd, corner.vcc
    per = slack / (0.95 * guess * 1e9)                               # a long period estimate
    tstop = PERIODS * per
    maxstep = 1.0 / (50 * guess * 1e9)
    bits = " ".join("vdd" if (band >> b) & 1 else "lo" for b in (4, 3, 2, 1, 0))
    L = [f"* tuning: band {band}, vctrl = {frac:g} vdd; {corner.name} at {temp:g} C",
         header_at(corner, temp), coedra.cells(CELLS),
         f"vdd vdd 0 {vdd:g}", f"vcc vcc 0 {vcc:g}", "vlo lo 0 0",
         f"vc vc 0 {frac * vdd:.6g}",
         "xbg vdd lo lo icp irg ictl idv ibf vpre vdd vcc 0 bias_gen",
         "xc vc t ictl vdd vcc 0 vco_ctl",
         f"xr t {bits} op on ir vcc 0 vco_ring",
         "ir vcc ir 100u",
         "* the ring's real loads: the first divider and the output buffer, ideal 100 uA biases",
         "xd op on dp dn id vcc 0 cml_div2", "id vcc id 100u",
         "xb op on bp bn ib vcc 0 outbuf", "ib vcc ib 100u",
         "* start-up kick into the first stage",
         "ik xr.p1 0 pulse(0 300u 0 10p 10p 30p 1)",
         # chgtol below the default: the ss_hot 105 C runs otherwise stop on "timestep too small"
         f".options method=trap reltol=1e-3 chgtol={1e-16 if slack < 1.5 else 1e-17:g}",
         f".tran {maxstep:.4g} {tstop:.4g} 0 {maxstep:.4g}",
         ".control", "run", "wrdata osc.txt v(op)-v(on)", ".endc", ".end"]
    return "\n".join(L) + "\n"


def rising_crossings(path):
    """Times at which a wrdata trace (time, value) rises through zero, linearly interpolated."""
    if not Path(path).exists():
        raise coedra.BenchError(f"no waveform {path}")
    d = coedra.read_wrdata(path)
    t, v = d[:, 0], d[:, 1]
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < 0 <= v[i]:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (0 - v[i - 1]) / (v[i] - v[i - 1]))
    return out


class Sim:
    """Runs one oscillator a deck (parallel oscillators would share every time step)."""

    def __init__(self, corner):
        self.corner = corner
        self.n = 0

    def band(self, temp, band, fracs, guess, tag):
        """{frac: GHz} for BAND at FRACS; GUESS(frac) is the expected frequency."""
        return {fr: self.point(temp, band, fr, guess(fr), tag) for fr in fracs}

    def point(self, temp, band, frac, guess, tag, slack=1.0):
        self.n += 1
        name = f"{tag}_b{band:02d}_{self.n:03d}"
        rd = coedra.rundir(BENCH, self.corner, name)
        try:
            coedra.ngspice(deck(self.corner, temp, band, frac, guess, slack), rd, name=name)
        except coedra.BenchError as e:
            # a numerical stop (not a dead oscillator) gets one more try with other tolerances
            if "imestep too small" not in str(e) or slack >= 1.5:
                raise
            return self.point(temp, band, frac, 1.3 * guess, tag, slack * 1.6)
        try:
            cross = rising_crossings(rd / "osc.txt")[SKIP:]
            (rd / "osc.txt").unlink()                                # no waveforms kept
            if len(cross) < 3:
                raise coedra.BenchError(f"{len(cross)} rising crossings after start-up")
            return (len(cross) - 1) / (cross[-1] - cross[0]) / 1e9
        except coedra.BenchError as e:
            if slack >= 4:
                raise coedra.BenchError(f"band {band} at vctrl = {frac:g} vdd does not oscillate "
                                        f"({name}: {e})")
            return self.point(temp, band, frac, guess, tag, slack * 2)


def pilot(sim, temp):
    """Bands 31 and 0 at mid control: a model 1/f = a + b (31 - band) sets each deck's windows."""
    f31 = sim.band(temp, 31, [0.5], lambda fr: 5.0, "pilot")[0.5]
    f0 = sim.band(temp, 0, [0.5], lambda fr: 1.0, "pilot")[0.5]
    a, b = 1 / f31, (1 / f0 - 1 / f31) / 31

    def guess(band):
        return lambda fr: (1 + 0.38 * (fr - 0.5)) / (a + b * (31 - band))
    return guess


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


def run(corner):
    t0 = corner.temp
    other = -40.0 if t0 >= 100 else 105.0      # the other temperature end (105 C from 27 C)
    sim = Sim(corner)
    guess = pilot(sim, t0)
    f = {}
    for b in BANDS:
        f.update({(b, fr): v for fr, v in sim.band(t0, b, FRACS, guess(b), "main").items()})

    def curve(b, fd):
        return sorted((fr, v) for (bb, fr), v in fd.items() if bb == b)

    # the chosen bands (both rules) get two more control points
    def nearest(fd):
        return {key: min(BANDS, key=lambda bb: abs(vc_for(curve(bb, fd), rate) - 0.5))
                for key, rate in RATES}

    def by_search(fd):
        return {key: min(BANDS, key=lambda bb: abs(in_range(curve(bb, fd), 0.5) - rate))
                for key, rate in RATES}
    extra = sorted(set(nearest(f).values()) | set(by_search(f).values()))
    for b in extra:
        f.update({(b, fr): v for fr, v in sim.band(t0, b, FINE, guess(b), "fine").items()})
    curves = {b: curve(b, f) for b in BANDS}
    rundir = coedra.rundir(BENCH, corner)
    with open(rundir / "tuning.csv", "w") as fh:
        fh.write("band,vctrl_v,f_ghz\n")
        for b in BANDS:
            for fr, fv in curves[b]:
                fh.write(f"{b},{fr * corner.vdd:.4f},{fv:.5f}\n")
    for b in BANDS:
        c = curves[b]
        if any(c2[1] <= c1[1] for c1, c2 in zip(c, c[1:])):
            print(f"tuning: band {b} is not monotonic in vctrl: {c}", file=sys.stderr)

    chosen = {}
    for key, rate in RATES:
        # nearest band: the one whose required control is closest to 50 %
        cand = [(abs(vc_for(curves[b], rate) - 0.5), b) for b in BANDS]
        b = min(cand)[1]
        vc = 100.0 * vc_for(curves[b], rate)
        chosen[key] = b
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
    b = chosen["3g5"]
    x = vc_for(curves[b], 3.5)
    c = curves[b]
    for (x0, f0), (x1, f1) in zip(c, c[1:]):
        if x0 <= x <= x1 or (x < c[0][0] and x0 == c[0][0]) or (x > c[-1][0] and x1 == c[-1][0]):
            coedra.figure("kv_3g5_ghz_per_v", (f1 - f0) / ((x1 - x0) * corner.vdd), "{:.4g}")
            break

    # drift: the bands chosen by the search rule here (frequency at vdd/2 nearest the rate),
    # simulated at the other temperature end
    search = {}
    for key, rate in RATES:
        search[key] = min(BANDS, key=lambda bb: abs(in_range(curves[bb], 0.5) - rate))
    fd = {}
    for b in sorted(set(search.values())):
        fd.update({(b, fr): v for fr, v in
                   sim.band(other, b, sorted(FRACS + FINE), guess(b), f"drift{other:g}").items()})
    dpts = sorted(fd)
    with open(rundir / "drift.csv", "w") as fh:
        fh.write(f"# bands chosen at {t0:g} C, simulated at {other:g} C\nband,vctrl_v,f_ghz\n")
        for p in dpts:
            fh.write(f"{p[0]},{p[1] * corner.vdd:.4f},{fd[p]:.5f}\n")
    for key, rate in RATES:
        b = search[key]
        cd = sorted((fr, fd[(b, fr)]) for fr in FRACS + FINE)
        coedra.figure(f"drift_vc_{key}_pct", 100.0 * vc_for(cd, rate), "{:.2f}")
        coedra.figure(f"drift_band_{key}", b, "{:d}")


if __name__ == "__main__":
    coedra.main(BENCH, run)
