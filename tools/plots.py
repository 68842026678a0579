#!/usr/bin/env python3
"""Plots in plots/ from the bench runs."""
import argparse
import csv
import sys
import textwrap
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet as ds  # noqa: E402

SIZE = {"figsize": (6, 4), "dpi": 100}
SETTLE_CORNERS = ["tt", "ss_hot", "ff_cold"]


def read_csv(path, columns):
    """Named columns of a CSV file with a header line, as arrays; fails on a missing, empty or
    garbled file."""
    if not path.exists():
        raise ds.DatasheetError(f"{path}: missing")
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if len(rows) < 2:
        raise ds.DatasheetError(f"{path}: fewer than two rows")
    out = {}
    for c in columns:
        try:
            out[c] = np.array([float(r[c]) for r in rows])
        except (KeyError, TypeError, ValueError):
            raise ds.DatasheetError(f"{path}: column {c} missing or not numbers")
    return out


def runs_of(bench, corners, args, names):
    """The checked run of BENCH at each corner in NAMES (its own temperature)."""
    have = ds.collect(args.runs, corners, args.repo, bench).get(bench, {})
    out = []
    for n in names:
        tag = f"{n}_t{float(corners[n]['temp']):g}"
        if tag not in have:
            raise ds.DatasheetError(f"no run of {bench} at {tag}")
        if have[tag].changed:
            raise ds.DatasheetError(f"{bench} at {tag}: bench changed since commit "
                                    f"{have[tag].commit[:10]} ({', '.join(have[tag].changed[:5])})")
        out.append(have[tag])
    return out


def footer(fig, runs):
    text = "run: " + ds.runs_text(runs).replace("`", "")
    if any(r.failed for r in runs):
        text += " (the run FAILED)"
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(text, 110)), fontsize=6.5, va="bottom")


def figures_text(run, names):
    return ", ".join(f"{n} {run.values[n][-1]:.4g}" for n in names if n in run.values)


def lock(corners, args):
    run, = runs_of(args.lock_run, corners, args, ["tt"])
    off = read_csv(run.folder / "offsets.csv", ["t_ns", "offset_ps"])
    vctrl_file = run.folder / "vctrl.csv"
    vctrl = read_csv(vctrl_file, ["t_ns", "vctrl_v"]) if vctrl_file.exists() else None
    fig, axes = plt.subplots(2 if vctrl else 1, 1, sharex=True, squeeze=False, **SIZE)
    axes = axes[:, 0]
    if vctrl:
        axes[0].plot(vctrl["t_ns"], vctrl["vctrl_v"], lw=0.7)
        axes[0].set_ylabel("vctrl (V)")
    axes[-1].plot(off["t_ns"], off["offset_ps"], ".", ms=2)
    axes[-1].axhline(0, color="k", lw=0.5)
    axes[-1].set_ylabel("div - ref edge (ps)")
    axes[-1].set_xlabel("t (ns)")
    axes[0].set_title("whole transistor loop, tt, N = 28: "
                      + figures_text(run, ["lock_offset_ps", "drift_ps", "fdiv_mhz"]), fontsize=8)
    footer(fig, [run])
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(args.out / "lock.png")
    plt.close(fig)


def settle(corners, args):
    runs = runs_of("step", corners, args, SETTLE_CORNERS)
    fig, axes = plt.subplots(len(runs), 1, squeeze=False, **SIZE)
    for ax, name, run in zip(axes[:, 0], SETTLE_CORNERS, runs):
        tr = read_csv(run.folder / "offsets.csv", ["t_ns", "offset_ps"])
        model = read_csv(run.folder / "model_offsets.csv", ["t_ns", "offset_ps"])
        for key in ("step_time_ns", "model_step_time_ns"):
            if key not in run.values:
                raise ds.DatasheetError(f"{run.folder / 'figures.txt'}: no {key}")
        # the model steps once it has settled itself: its trace is moved onto the run's step
        shift = run.values["step_time_ns"][-1] - run.values["model_step_time_ns"][-1]
        ax.plot(tr["t_ns"], tr["offset_ps"], lw=0.8, label="transistors")
        ax.plot(model["t_ns"] + shift, model["offset_ps"], lw=0.8, ls="--",
                label="model, steps aligned")
        ax.axvline(run.values["step_time_ns"][-1], color="k", lw=0.6, ls=":", label="reference step")
        ax.set_ylabel(f"{name} (ps)", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.set_title(figures_text(run, ["lock_offset_ps", "drift_ps", "error_pct"]), fontsize=7,
                     loc="right", pad=2)
    axes[0, 0].legend(fontsize=6, loc="lower center")
    axes[0, 0].set_title("settling run, div - ref edge offset", fontsize=8, loc="left", pad=2)
    axes[-1, 0].set_xlabel("t (ns)", fontsize=7)
    footer(fig, runs)
    fig.tight_layout(rect=(0, 0.05, 1, 1), h_pad=0.3)
    fig.savefig(args.out / "settle.png")
    plt.close(fig)


def tuning(corners, args):
    run, = runs_of("tuning", corners, args, ["tt"])
    src = run.folder / "tuning.csv"
    data = read_csv(src, ["band", "vctrl_v", "f_ghz"])
    curves = defaultdict(list)
    for b, v, f in zip(data["band"], data["vctrl_v"], data["f_ghz"]):
        curves[int(b)].append((v, f))
    vdd = float(corners["tt"]["vdd"])
    fig, ax = plt.subplots(**SIZE)
    for b in sorted(curves):
        v, f = zip(*sorted(curves[b]))
        ax.plot(np.array(v) / vdd * 100, f, lw=0.8, color=plt.cm.viridis(b / 31))
    for rate in (2.0, 2.5, 3.0, 3.5):
        ax.axhline(rate, color="k", lw=0.5, ls=":")
    ax.axvspan(20, 80, color="0.9", zorder=0)
    ax.set_xlabel("vctrl, % of vdd (middle 60 % shaded)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("vco_ring bands 0..31, tt, wire-loaded schematic", fontsize=9)
    footer(fig, [run])
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(args.out / "tuning.png")
    plt.close(fig)


PLOTS = {"lock": lock, "settle": settle, "tuning": tuning}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Coedra plots from the bench runs")
    ap.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)} (default: all)")
    ap.add_argument("--runs", action="append", type=Path,
                    help="a tree BENCH/RUN/figures.txt; earlier trees win (default: signoff's, then by hand)")
    ap.add_argument("--repo", type=Path, default=ROOT)
    ap.add_argument("--limits", type=Path, default=ROOT / "signoff" / "coedra.limits.toml")
    ap.add_argument("--out", type=Path, default=ROOT / "plots")
    ap.add_argument("--lock-run", default="power",
                    help="the power bench's run folder for the lock plot (power_1100ns: make lock-tt)")
    args = ap.parse_args(argv)
    if set(args.plots) - set(PLOTS):
        ap.error(f"unknown plot: {', '.join(sorted(set(args.plots) - set(PLOTS)))}")
    args.plots = args.plots or list(PLOTS)
    args.runs = args.runs or ds.RUN_ROOTS
    corners = {c["name"]: c for c in tomllib.loads(args.limits.read_text())["corner"]}
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in args.plots:
        try:
            PLOTS[name](corners, args)
            print(f"{args.out / name}.png written")
        except ds.DatasheetError as e:
            failed.append(f"{name}: {e}")
    if failed:
        sys.exit("plots: " + "\n  ".join(failed))


if __name__ == "__main__":
    main()
