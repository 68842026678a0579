#!/usr/bin/env python3
"""Bench power (rows power, lock_tt, lock_tt_settled): the whole transistor loop at N = 28."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra  # noqa: E402
import lockmeas  # noqa: E402
import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import outbuf  # noqa: E402
import tuning  # noqa: E402

# released with the divided clock 0.35 ns late, so at least the row's 0.3 ns remains at the
# first divided edge
PHASE = 0.35e-9
RELEASE_MIN = 0.3e-9
# first check past the drift's first turn (325 ns on transistors at tt, about 350 ns in the model),
# so that an early stop is a settled one
T_FIRST = 400e-9
# Fixed bound after the release, by which the filter's tail has settled (model/loop_tf.py: at most
# 5 ps of drift between 100 ns windows from 600 ns at the trim rule's gain); the rows judge the
# last 200 ns. The run stops early once the drift is within DRIFT_STOP_PS at two checks in a row.
T_LAST = float(os.environ.get("POWER_BOUND_NS", "600")) * 1e-9
DRIFT_STOP_PS = 3.0
WINDOW = 200e-9
CLK_WINDOW = 10e-9     # output clock read over the run's last 10 ns


# a run at another maximum step (make loop-5ps) or bound (make lock-tt) keeps its own run folder
BENCH = "power" + ("" if loop.MAXSTEP == "15p" else f"_{loop.MAXSTEP}") + (
    "" if "POWER_BOUND_NS" not in os.environ else f"_{os.environ['POWER_BOUND_NS']}ns")


def run(corner):
    # the pump code from Kv counted at vlo and vhi on the band, as the logic's calibration does
    code, _ = tuning.trim_code(corner, loop.START[corner.name]["band"], loop.N, bench=BENCH)

    res = loop.run(corner, BENCH, "power", [PHASE], code, clk=True, t_first=T_FIRST, t_last=T_LAST,
                   drift_stop_ps=DRIFT_STOP_PS)
    res.print_start()
    t_run = res.release[0]["run_rise"]
    edges, offsets = res.offsets(t_run, res.t_stop)
    if len(offsets) < 2:
        raise coedra.BenchError("no divided edges after the release")
    coedra.figure("release_offset_ps", offsets[0] * 1e12, "{:.1f}")
    coedra.figure("settle_ns", (res.t_stop - t_run) * 1e9, "{:.0f}")

    # lock plot data
    np.savetxt(res.folder / "offsets.csv", np.column_stack([edges * 1e9, offsets * 1e12]),
               fmt="%.4f", delimiter=",", header="t_ns,offset_ps", comments="")
    grid = np.arange(0.0, res.t_stop, 1e-9)
    np.savetxt(res.folder / "vctrl.csv",
               np.column_stack([grid * 1e9, np.interp(grid, res.t, res.v["v(xcore.vctrl)"])]),
               fmt="%.5f", delimiter=",", header="t_ns,vctrl_v", comments="")

    lock = lockmeas.lock_figures(res.ref_edges, res.div_edges, res.t_stop, WINDOW)
    coedra.figure("lock_offset_ps", lock["lock_offset_ps"], "{:.2f}")
    coedra.figure("drift_ps", lock["drift_ps"], "{:.2f}")
    coedra.figure("spread_ps", lock["spread_ps"], "{:.1f}")
    coedra.figure("fdiv_mhz", lock["fdiv_mhz"], "{:.5f}")
    # output clock of the locked loop, outbuf driven by the ring (design review R-6); the loop's
    # 15 ps step puts two or three points on an edge, so the edges here are coarse
    m = res.t >= res.t_stop - CLK_WINDOW
    sides = [outbuf.edges(res.t[m], res.v[k][m]) for k in loop.CLK]
    coedra.figure("clk_swing_mv", 1e3 * min(sd[0] for sd in sides), "{:.1f}")
    coedra.figure("clk_rise_ps", 1e12 * max(sd[1] for sd in sides), "{:.1f}")
    coedra.figure("clk_fall_ps", 1e12 * max(sd[2] for sd in sides), "{:.1f}")

    idd = -coedra.meas(res.log, "idd")
    icc = -coedra.meas(res.log, "icc")
    coedra.figure("idd_ma", idd * 1e3)
    coedra.figure("icc_ma", icc * 1e3)
    coedra.figure("total_mw", (idd * corner.vdd + icc * corner.vcc) * 1e3)

    coedra.figure("stopped_early", int(not res.bound), "{:d}")
    if abs(offsets[0]) < RELEASE_MIN:
        raise coedra.BenchError(f"released with {offsets[0] * 1e12:.0f} ps, short of the row's phase error")
    ok = lockmeas.locked(lock, coedra.limit("lock_tt", "max"), coedra.limit("lock_tt_settled", "max"))
    coedra.figure("locked", int(ok))
    if not ok:
        raise coedra.BenchError("the loop is not locked: power is not judged on an unlocked loop")


if __name__ == "__main__":
    coedra.main(BENCH, run)
