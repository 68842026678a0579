#!/usr/bin/env python3
"""vco_noise bench: frequency noise of the tuning path and of the ring's tail bias at 3.5 GHz."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402

BENCH = "vco_noise"
HERE = Path(__file__).resolve().parent
CELLS = ["bias_gen", "vco_ctl", "vco_ring", "cml_div2", "outbuf"]
TARGET_GHZ = 3.5
FREQS = [(1e6, "1mhz"), (10e6, "10mhz"), (50e6, "50mhz")]
PERIODS = 9.0
SKIP = 4
DV_KV = 0.05
# band search's first count after enable (architecture, section 5: 128 cycles of bias wait,
# then 8 settling cycles)
T_COUNT = 1.09e-6
T_EN = 0.2e-6
T_FIN = 8.0e-6
# disables after the first start, each T_ON after the enable before it
T_OFF = [(2e-6, "2us"), (20e-6, "20us")]
T_ON = 7.8e-6
# the start-up run's largest step: its truncation error sets the step, long while en is low (at
# 2 ns throughout the counts moved by at most 0.02 points and the run took five times the CPU)
TMAX = 50e-9
# the noise deck's tune current may differ from the tuning bench's deck by this much
DC_MATCH = 2e-3
# tuning path: bias_gen's i_ctl, vco_ctl, the ring's tune diode and stage 1's tune mirror with its
# cascode and the cascode's bias
PATH = re.compile(r"^onoise_\w\.(xbg\.|xctl\.|xring\.(xqt|xrt|xqv1|xrv1|xqc1|xrcb1|xrcb2)\.)")
# the ring's bias stepped by this fraction each way, for the ring's df/dI (main and latch tails)
BIAS_STEP = 0.01


def fill(name, **kw):
    return (HERE / name).read_text().format(**kw)


def band_sources(c, band):
    return "\n".join(f"Vband{4 - k} band{4 - k} 0 {c.vdd if b else 0:g}"
                     for k, b in enumerate(coedra.bits(band, 5)))


def printed(log, name, vector):
    vals = re.findall(rf"^\s*{re.escape(vector)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if len(vals) != 1:
        raise coedra.BenchError(f"{name}: no operating point {vector}")
    return float(vals[0])


def tune_current(log, name):
    return printed(log, name, "i(vmt)")


def bias_slope(f_low, f_high, v_low, v_high):
    """df/dv (Hz/V) of the ring from two runs whose tail base line sat at V_LOW and V_HIGH."""
    vals = np.array([f_low, f_high, v_low, v_high], dtype=float)
    if not np.all(np.isfinite(vals)):
        raise coedra.BenchError(f"bias slope: missing value in {vals}")
    if abs(v_high - v_low) < 1e-5:
        raise coedra.BenchError(f"bias slope: the base line moved {abs(v_high - v_low) * 1e3:.4f} mV")
    return (f_high - f_low) / (v_high - v_low)


class Osc:
    def __init__(self, c):
        self.c, self.n = c, 0
        self.itune, self.iring, self.vtail = {}, {}, {}

    def freq(self, band, vctrl, guess=TARGET_GHZ, slack=1.0, bias_step=0.0):
        """Frequency (GHz) of the oscillator on BAND at VCTRL, from its rising zero crossings, with
        bias_step amperes added to the ring's bias."""
        self.n += 1
        name = f"osc{self.n:02d}_b{band:02d}"
        rd = coedra.rundir(BENCH, self.c, name)
        per = slack / (0.9 * guess * 1e9)
        step, tstop = per / 50, PERIODS * per
        text, finer = (fill("vco_noise_osc.sp", tag=self.c.tag, band=band, vctrl=f"{vctrl:.6g}",
                            header=self.c.header_text, cells=coedra.cells(CELLS), vdd=self.c.vdd,
                            vcc=self.c.vcc, band_sources=band_sources(self.c, band),
                            step=f"{s:.4g}", tstop=f"{tstop:.4g}", wave="osc.txt",
                            ibias_step=f"{bias_step:.6g}")
                       for s in (step, 0.8 * step))
        log = coedra.ngspice(text, rd, name,
                             fallbacks=(finer, finer.replace("method=trap", "method=gear")))
        key = (band, f"{vctrl:.6g}", f"{bias_step:.6g}")
        self.itune[key] = tune_current(log, name)
        self.iring[key] = printed(log, name, "i(vmring)")
        self.vtail[key] = printed(log, name, "v(xring.tailbase)")
        d = coedra.read_wrdata(rd / "osc.txt")
        (rd / "osc.txt").unlink()
        coedra.reached(d[:, 0], tstop, name)
        t, v = d[:, 0], d[:, 1]
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
        cross = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        cross = cross[SKIP:]
        if len(cross) < 3:
            if slack >= 4:
                raise coedra.BenchError(f"band {band} at {vctrl:.3f} V: {len(cross)} crossings")
            return self.freq(band, vctrl, guess, slack * 2, bias_step)
        return (len(cross) - 1) / (cross[-1] - cross[0]) / 1e9


def lock_point(osc, c):
    """The band the search would choose (5-bit SAR at vdd/2, then the nearer of b and b + 1),
    and the control at which it runs at 3.5 GHz."""
    mid = c.vdd / 2
    f = {}
    b = 0
    for bit in (16, 8, 4, 2, 1):
        f[b | bit] = osc.freq(b | bit, mid)
        if f[b | bit] < TARGET_GHZ:
            b |= bit
    cand = sorted({b, min(b + 1, 31)})
    for x in cand:
        if x not in f:
            f[x] = osc.freq(x, mid)
    band = min(cand, key=lambda x: abs(f[x] - TARGET_GHZ))
    # secant on vctrl
    v0, f0 = mid, f[band]
    v1 = mid + (0.1 if f0 < TARGET_GHZ else -0.1)
    f1 = osc.freq(band, v1)
    for _ in range(5):
        if abs(f1 - TARGET_GHZ) < 1e-3 * TARGET_GHZ:
            break
        v2 = v1 + (TARGET_GHZ - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, 0.0), c.vdd)
        v0, f0, v1, f1 = v1, f1, v2, osc.freq(band, v2)
    if abs(f1 - TARGET_GHZ) > 2e-3 * TARGET_GHZ:
        raise coedra.BenchError(f"band {band} does not reach {TARGET_GHZ} GHz ({f1:.4f} at {v1:.3f} V)")
    kv = (osc.freq(band, v1 + DV_KV) - osc.freq(band, v1 - DV_KV)) / (2 * DV_KV)
    return band, v1, kv


def ring_bias_slope(osc, band, vctrl):
    """The ring's df/dv of its tail base line (Hz/V), from its bias stepped by BIAS_STEP each way
    in the oscillator deck (main and latch tails alike), and the change of f for 1% of bias."""
    key = (band, f"{vctrl:.6g}", "0")
    i0 = osc.iring[key]
    if not 50e-6 < i0 < 200e-6:
        raise coedra.BenchError(f"ring bias {i0 * 1e6:.2f} uA in the oscillator deck")
    runs = []
    for sign in (-1, 1):
        step = sign * BIAS_STEP * i0
        f = osc.freq(band, vctrl, bias_step=step) * 1e9
        runs.append((f, osc.vtail[(band, f"{vctrl:.6g}", f"{step:.6g}")]))
    (f_low, v_low), (f_high, v_high) = runs
    if v_high <= v_low:
        raise coedra.BenchError(f"tail base line {v_low:.6f} V at -1 %, {v_high:.6f} V at +1 %")
    df_pct = (f_high - f_low) / (2 * BIAS_STEP * 100)
    return bias_slope(f_low, f_high, v_low, v_high), df_pct


def read_raw(path):
    """Vectors of the first plot of an ascii ngspice raw file, by name."""
    lines = Path(path).read_text().splitlines()
    nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npt = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    i = next(k for k, l in enumerate(lines) if l.startswith("Variables:"))
    names = [lines[i + 1 + k].split()[1] for k in range(nv)]
    j = next(k for k, l in enumerate(lines) if l.startswith("Values:"))
    tok = " ".join(lines[j + 1:]).split()
    if len(tok) < npt * (nv + 1):
        raise coedra.BenchError(f"{path}: {len(tok)} values for {npt} points of {nv}")
    vals = np.array([float(x.split(",")[0]) for x in tok[:npt * (nv + 1)]]).reshape(npt, nv + 1)
    return {n: vals[:, k + 1] for k, n in enumerate(names)}


def device_totals(vec):
    """Each device's total output noise (its generators' vectors are named NAME_generator)."""
    names = {n for n in vec if n.startswith("onoise_") and n != "onoise_spectrum"}

    def part(n):
        last = n.rsplit(".", 1)[-1]
        base = n[:len(n) - len(last)]
        return any(base + last[:k] in names for k, ch in enumerate(last) if ch == "_")
    return {n: vec[n] for n in names if not part(n)}


def noise(c, band, vctrl, kv, itune, dfdv):
    rd = coedra.rundir(BENCH, c, "noise")
    text = fill("vco_noise.sp", band=band, vctrl=f"{vctrl:.6g}", tag=c.tag, header=c.header_text,
                cells=coedra.cells(CELLS), vdd=c.vdd, vcc=c.vcc,
                band_sources=band_sources(c, band), raw="noise.raw", raw_bias="noise_bias.raw")
    log = coedra.ngspice(text, rd, "noise")
    # two bias_gen must give the tuning bench's working point
    i_noise = tune_current(log, "noise")
    coedra.figure("itune_ua", i_noise * 1e6)
    if abs(i_noise / itune - 1) > DC_MATCH:
        raise coedra.BenchError(f"tune current {i_noise * 1e6:.3f} uA in the noise deck, "
                                f"{itune * 1e6:.3f} uA in the tuning bench's deck")
    vec = read_raw(rd / "noise.raw")
    f = vec["frequency"]
    gain = vec["onoise_spectrum"] / vec["inoise_spectrum"]
    dev = device_totals(vec)
    total = np.sqrt(sum(v ** 2 for v in dev.values()))
    if np.max(np.abs(total / vec["onoise_spectrum"] - 1)) > 1e-3:
        raise coedra.BenchError("device noise does not sum to the output noise")
    path = {n: v / gain for n, v in dev.items() if PATH.search(n)}
    if not path:
        raise coedra.BenchError("no tuning-path devices in the noise output")
    vn = np.sqrt(sum(v ** 2 for v in path.values()))

    # The tail base line's own noise: every tail, main and latch, follows it, so the line's volts
    # times the measured df/dv are the whole term.
    bias = read_raw(rd / "noise_bias.raw")
    if not np.allclose(bias["frequency"], f):
        raise coedra.BenchError("the two noise runs have different frequencies")
    vb = bias["onoise_spectrum"]
    bias_dev = device_totals(bias)
    if np.max(np.abs(np.sqrt(sum(v ** 2 for v in bias_dev.values())) / vb - 1)) > 1e-3:
        raise coedra.BenchError("device noise does not sum to the tail base line's noise")

    for fq, key in FREQS:
        k = int(np.argmin(np.abs(f - fq)))
        if abs(f[k] / fq - 1) > 1e-6:
            raise coedra.BenchError(f"no noise point at {fq:g} Hz")
        coedra.figure(f"vn_vctrl_nv_{key}", vn[k] * 1e9)
        # the tail current's noise times df/dItune is the vctrl-referred noise times Kv
        coedra.figure(f"fnoise_hz_{key}", vn[k] * kv * 1e9)
        coedra.figure(f"vn_tailbase_nv_{key}", vb[k] * 1e9)
        coedra.figure(f"fnoise_ring_bias_hz_{key}", vb[k] * abs(dfdv))
    write_contributors(rd / "contributors.csv", f, path)
    write_contributors(rd / "contributors_ring_bias.csv", f, bias_dev)


def write_contributors(path, f, devices):
    k1 = int(np.argmin(np.abs(f - 1e6)))
    with open(path, "w") as fh:
        fh.write("device,nv_1mhz,nv_10mhz,nv_50mhz\n")
        for n, v in sorted(devices.items(), key=lambda kv_: -kv_[1][k1]):
            fh.write(n + "," + ",".join(f"{v[int(np.argmin(np.abs(f - fq)))] * 1e9:.3f}"
                                        for fq, _ in FREQS) + "\n")


def startup(c, band):
    rd = coedra.rundir(BENCH, c, "start")
    step, tmax = 2e-9, TMAX
    en = [(0, 0), (T_EN, 0), (T_EN + 1e-9, c.vdd)]
    t_on = [T_EN]
    for t_off, _ in T_OFF:
        t0 = t_on[-1] + T_ON
        t_on.append(t0 + t_off)
        en += [(t0, c.vdd), (t0 + 1e-9, 0), (t_on[-1], 0), (t_on[-1] + 1e-9, c.vdd)]
    t_stop = t_on[-1] + T_COUNT + 0.2e-6
    text = fill("vco_noise_start.sp", band=band, tag=c.tag, header=c.header_text,
                cells=coedra.cells(CELLS), vdd=c.vdd, vcc=c.vcc,
                band_sources=band_sources(c, band), ten=f"{T_EN:g}",
                toff1=f"{T_OFF[0][0]:g}", toff2=f"{T_OFF[1][0]:g}",
                en_pwl=" ".join(f"{t:.6g} {v:g}" for t, v in en),
                step=f"{step:g}", tmax=f"{tmax:g}", tstop=f"{t_stop:.6g}", tfin=f"{T_FIN:g}",
                tfin0=f"{T_FIN - 0.5e-6:g}", tlate0=f"{T_FIN - 2.5e-6:g}",
                tlate1=f"{T_FIN - 2e-6:g}", tcount=f"{T_EN + T_COUNT:g}",
                tcount1=f"{t_on[1] + T_COUNT:.6g}", tcount2=f"{t_on[2] + T_COUNT:.6g}")
    log = coedra.ngspice(text, rd, "start")
    if coedra.meas(log, "t_end") < t_stop * (1 - 1e-6):
        raise coedra.BenchError("start-up run short of its stop time")
    fin = coedra.meas(log, "i_fin")
    coedra.figure("ictl_final_ua", fin * 1e6)
    coedra.figure("ictl_settle_err_pct", (coedra.meas(log, "i_count") / fin - 1) * 100)
    coedra.figure("ictl_late_err_pct", (coedra.meas(log, "i_late") / fin - 1) * 100)
    main, latch = coedra.meas(log, "main_fin"), coedra.meas(log, "latch_fin")
    coedra.figure("ring_main_settle_err_pct", (coedra.meas(log, "main_count") / main - 1) * 100)
    coedra.figure("ring_latch_settle_err_pct", (coedra.meas(log, "latch_count") / latch - 1) * 100)
    coedra.figure("ring_main_late_err_pct", (coedra.meas(log, "main_late") / main - 1) * 100)
    # the largest and least main tail from the first count on, through the fast charge's end
    coedra.figure("ring_main_high_pct", (coedra.meas(log, "main_high") / main - 1) * 100)
    coedra.figure("ring_main_low_pct", (coedra.meas(log, "main_low") / main - 1) * 100)
    # the first count after each re-enable, against the first start's final values
    for k, (_, key) in enumerate(T_OFF, 1):
        coedra.figure(f"tune_err_pct_reen{key}", (coedra.meas(log, f"i_reen{k}") / fin - 1) * 100)
        coedra.figure(f"tail_err_pct_reen{key}", (coedra.meas(log, f"main_reen{k}") / main - 1) * 100)
        coedra.figure(f"latch_err_pct_reen{key}",
                      (coedra.meas(log, f"latch_reen{k}") / latch - 1) * 100)


def run(c):
    osc = Osc(c)
    band, vctrl, kv = lock_point(osc, c)
    coedra.figure("band_3g5", band, "{:d}")
    coedra.figure("vctrl_3g5_v", vctrl)
    coedra.figure("kv_3g5_ghz_per_v", kv)
    dfdv, df_pct = ring_bias_slope(osc, band, vctrl)
    coedra.figure("ring_bias_df_mhz_per_pct", df_pct / 1e6)
    coedra.figure("ring_bias_dfdv_hz_per_nv", dfdv * 1e-9)
    noise(c, band, vctrl, kv, osc.itune[(band, f"{vctrl:.6g}", "0")], dfdv)
    startup(c, band)


if __name__ == "__main__":
    coedra.main(BENCH, run)
