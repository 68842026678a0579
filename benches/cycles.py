#!/usr/bin/env python3
"""Bench cycles (rows cycles_count, cycles_correction): ten reference cycles of the whole transistor loop."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
import lockmeas  # noqa: E402
import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402

# one run from one start: the reference 150 ps late (offsets are div minus ref), ten cycles, then
# the reference stepped 300 ps earlier, so 150 ps early, and ten cycles more
PHASE = -150e-12
REF_STEP = -300e-12
CYCLES = 10


def run(corner):
    # the pump code from Kv counted at vlo and vhi on the band, as the logic's calibration does
    band = loop.START[corner.name]["band"]
    code, sim = tuning.trim_code(corner, band, loop.N, bench="cycles")

    res = loop.run(corner, "cycles", "cycles", [PHASE], code, ring=True, ref_step=REF_STEP)
    if len(res.steps) != 1:
        raise coedra.BenchError("cycles deck: no reference step after the first ten cycles")
    res.print_start()

    # the tuning bench's own measure at the held band and voltage, beside the loop's frequency
    # there (design review R-7)
    held = res.held[0]
    f_loop = loop.N / (loop.TREF + held["drift_ps"] * 1e-12) / 1e9
    f_tuning = sim.point(corner.temp, band, held["vhold"] / corner.vdd, f_loop, "held")
    coedra.figure("loop_ghz_held", f_loop, "{:.5f}")
    coedra.figure("tuning_ghz_held", f_tuning, "{:.5f}")
    coedra.figure("tuning_vs_loop_pct", 100 * (f_tuning / f_loop - 1), "{:.3f}")

    ring = lockmeas.rising_edges(res.t, res.v["v(xcore.outp)"] - res.v["v(xcore.outn)"], 0.0)
    t_run = res.release[0]["run_rise"]
    t_step = res.steps[0]["at"]
    count_error = 0
    pulls = []
    rows = []
    for k, (t0, t1) in enumerate(((t_run, t_step), (t_step, res.t_stop))):
        edges, offsets = res.offsets(t0, t1)
        if len(edges) < CYCLES + 1:
            raise coedra.BenchError(f"run {k + 1}: {len(edges)} divided edges, need {CYCLES + 1}")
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
