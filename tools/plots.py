#!/usr/bin/env python3
"""Makes the committed plots from bench runs (generator of plots/*.png):

  plots/tuning.png  band curves at tt, 27 C: build/run/tuning/tt_t27/tuning.csv
                    (python3 benches/tuning.py --corner tt)
  plots/lock.png    vctrl and the ref-to-div edge offset of the transistor loop at tt: the power
                    bench's loop run (python3 benches/power.py --corner tt, build/run/power/tt_t27,
                    or the same bench in `signoff run`, build/signoff/coedra/spec/power/tt)

Usage: python3 tools/plots.py [tuning] [lock]. Each plot names the run that made it.
"""
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import coedra  # noqa: E402
import loop  # noqa: E402

OUT = ROOT / "plots"


def tuning():
    src = ROOT / "build/run/tuning/tt_t27/tuning.csv"
    curves = defaultdict(list)
    with open(src) as f:
        for r in csv.DictReader(f):
            curves[int(r["band"])].append((float(r["vctrl_v"]), float(r["f_ghz"])))
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=90)
    for b in sorted(curves):
        v, fr = zip(*sorted(curves[b]))
        ax.plot(np.array(v) / 1.2 * 100, fr, lw=0.8, color=plt.cm.viridis(b / 31))
    for rate in (2.0, 2.5, 3.0, 3.5):
        ax.axhline(rate, color="k", lw=0.5, ls=":")
    ax.axvspan(20, 80, color="0.9", zorder=0)
    ax.set_xlabel("vctrl, % of vdd (middle 60 % shaded)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("vco_ring bands 0..31, tt 27 C, wire-loaded schematic", fontsize=9)
    fig.text(0.01, 0.01, "run: python3 benches/tuning.py --corner tt", fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "tuning.png")


def lock():
    cands = [ROOT / "build/signoff/coedra/spec/power/tt/loop/loop.dat",
             ROOT / "build/run/power/tt_t27/loop/loop.dat"]
    src = next(p for p in cands if p.exists())
    run = ("signoff run signoff/coedra.toml, bench power at tt" if "signoff" in str(src)
           else "python3 benches/power.py --corner tt")
    d = coedra.read_wrdata(src)
    t, ref, div, vctrl = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    re_ = loop.rising_edges(t, ref, 0.6)
    de = loop.rising_edges(t, div, 0.6)
    de = de[de <= re_[-1] + loop.TREF / 2]
    off = loop.pair_offsets(re_, de)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=90, sharex=True)
    a1.plot(t * 1e9, vctrl, lw=0.6)
    a1.set_ylabel("vctrl (V)")
    a2.plot(de * 1e9, off * 1e12, ".", ms=2)
    a2.axhline(0, color="k", lw=0.5)
    a2.set_ylabel("div - ref edge (ps)")
    a2.set_xlabel("t (ns)")
    a1.set_title("whole transistor loop, tt, M = 7, 3.5 GHz", fontsize=9)
    fig.text(0.01, 0.01, f"run: {run}", fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "lock.png")


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    which = sys.argv[1:] or ["tuning", "lock"]
    for w in which:
        {"tuning": tuning, "lock": lock}[w]()
        print(f"plots/{w}.png written")
