#!/usr/bin/env python3
"""Bench step (rows closed_loop_lock, model_match): the whole transistor loop at N = 28 started near
lock; prints lock_offset_ps, the mean ref-to-div edge offset over the last 200 ns.

In this first cut the bench prints the lock offset only; the 200 ps reference step and the model's
response (error_pct, row model_match) wait for the model bench (signoff/pending). At the typical
corner it also prints the reference sideband estimated from the control ripple (design-review DR-4)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
import loop  # noqa: E402


def run(corner):
    kv = loop.OPERATING[corner.name].get("kv_hz_per_v")
    fig, _ = loop.run_loop(corner, "step", kv_hz_per_v=kv)
    for k in ("fdiv_mhz", "lock_offset_ps", "vctrl_v"):
        if k not in fig:
            raise coedra.BenchError(f"no {k}: the divided clock gave {fig['n_div_edges']} edges")
    coedra.figure("lock_offset_ps", fig["lock_offset_ps"])
    coedra.figure("fdiv_mhz", fig["fdiv_mhz"], "{:.6g}")
    coedra.figure("vctrl_v", fig["vctrl_v"])
    coedra.figure("offset_spread_ps", fig["offset_spread_ps"])
    coedra.figure("locked", int(loop.locked(fig)))
    if "sideband_dbc" in fig:
        coedra.figure("ripple_uv", fig["ripple_uv"])
        coedra.figure("sideband_est_dbc", fig["sideband_dbc"])


if __name__ == "__main__":
    coedra.main("step", run)
