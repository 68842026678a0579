#!/usr/bin/env python3
"""Bench power (row power): the whole transistor loop locked at 3.5 GHz (M = 7) at the corner;
prints total_mw from both supplies over the last 200 ns, and exits non-zero unless the loop is
locked (mean ref-to-div edge offset within 100 ps and the divided clock at 125 MHz within 0.1%)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
import loop  # noqa: E402


def run(corner):
    fig, _ = loop.run_loop(corner, "power")
    for k in ("fdiv_mhz", "lock_offset_ps", "vctrl_v", "idd_ma", "icc_ma"):
        if k not in fig:
            raise coedra.BenchError(f"no {k}: the divided clock gave {fig['n_div_edges']} edges")
        coedra.figure(k, fig[k])
    total = fig["idd_ma"] * corner.vdd + fig["icc_ma"] * corner.vcc
    coedra.figure("total_mw", total)
    ok = loop.locked(fig)
    coedra.figure("locked", int(ok))
    if not ok:
        raise coedra.BenchError("the loop is not locked: power is not judged on an unlocked loop")


if __name__ == "__main__":
    coedra.main("power", run)
