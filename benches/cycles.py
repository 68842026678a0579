#!/usr/bin/env python3
"""Bench cycles (rows cycles_count, cycles_correction): ten reference cycles of the whole transistor loop."""
import concurrent.futures as cf
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
import lockmeas  # noqa: E402
import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402

# reference 150 ps late, then 150 ps early (offsets are div minus ref)
PHASES = [-150e-12, 150e-12]
CYCLES = 10


def run(corner):
    # one ngspice run a phase, side by side: each finds its own start
    with cf.ThreadPoolExecutor(max_workers=len(PHASES)) as ex:
        runs = list(ex.map(lambda k: loop.run(corner, "cycles", "cycles", [PHASES[k]], ring=True,
                                              sub=f"run{k + 1}"), range(len(PHASES))))

    # the tuning bench's own measure at the first run's held band and voltage, beside the loop's
    # frequency there (design review R-7)
    held = runs[0].held[0]
    f_loop = loop.N / (loop.TREF + held["drift_ps"] * 1e-12) / 1e9
    f_tuning = tuning.Sim(corner, bench="cycles").point(corner.temp, loop.START[corner.name]["band"],
                                                         held["vhold"] / corner.vdd, f_loop, "held")
    coedra.figure("loop_ghz_held", f_loop, "{:.5f}")
    coedra.figure("tuning_ghz_held", f_tuning, "{:.5f}")
    coedra.figure("tuning_vs_loop_pct", 100 * (f_tuning / f_loop - 1), "{:.3f}")

    count_error = 0
    pulls = []
    rows = []
    for k, res in enumerate(runs):
        res.print_start(f"_run{k + 1}")
        ring = lockmeas.rising_edges(res.t, res.v["v(xcore.outp)"] - res.v["v(xcore.outn)"], 0.0)
        t_run = res.release[0]["run_rise"]
        edges, offsets = res.offsets(t_run, t_run + (CYCLES + 2) * loop.TREF)
        if len(edges) < CYCLES + 1:
            raise coedra.BenchError(f"run {k + 1}: {len(edges)} divided edges after the release, "
                                    f"need {CYCLES + 1}")
        edges, offsets = edges[:CYCLES + 1], offsets[:CYCLES + 1]
        counts = lockmeas.cycles_between(edges, ring)
        count_error += int(np.sum(np.abs(counts - loop.N)))
        pull = (abs(offsets[0]) - abs(offsets[CYCLES - 1])) * 1e12
        pulls.append(pull)
        rows += [(k + 1, j + 1, edges[j] * 1e9, offsets[j] * 1e12, counts[j] if j < CYCLES else "")
                 for j in range(CYCLES + 1)]
        coedra.figure(f"offset_first_ps_run{k + 1}", offsets[0] * 1e12, "{:.1f}")
        coedra.figure(f"offset_tenth_ps_run{k + 1}", offsets[CYCLES - 1] * 1e12, "{:.1f}")
        coedra.figure("pull_ps", pull, "{:.1f}")
    coedra.figure("count_error", count_error, "{:d}")

    with open(coedra.rundir("cycles", corner) / "cycles.csv", "w") as f:
        f.write("run,edge,t_ns,offset_ps,ring_cycles\n")
        for r in rows:
            f.write(f"{r[0]},{r[1]},{r[2]:.4f},{r[3]:.2f},{r[4]}\n")

    if count_error > coedra.limit("cycles_count", "max"):
        raise coedra.BenchError(f"the divider counted {count_error} ring cycles off N")
    low = [p for p in pulls if p < coedra.limit("cycles_correction", "min")]
    if low:
        raise coedra.BenchError(f"pulled in {min(low):.1f} ps, short of the row")


if __name__ == "__main__":
    coedra.main("cycles", run)
