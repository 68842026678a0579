#!/usr/bin/env python3
"""Bench fvc_mismatch: the fvc's main-to-replica mismatch over seeded samples."""
import concurrent.futures as cf
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra as C
from loop import NODESET  # noqa: E402

HERE = Path(__file__).resolve().parent
LEAVES = ["bias_gen", "cp", "ref_rx", "fvc"]
FREF = 125e6
CODE = 16               # pump trim code, ifvc about 1.48 uA
IFVC_MIN = 0.74e-6      # half of that, below it bias_gen has not started
CYCLES = 2              # whole periods measured, after one to start
VSRV_GUESS = (0.38, 0.39)
# replica's current at the settled vsrv, fraction of ifvc; the runs' own noise is about 0.1%,
# and main and replica move alike with vsrv
VSRV_TOL = 2e-3
VSRV_TRIES = 8
SEEDS = range(1, 31)
VS_FRACS = (0.5, 0.2, 0.8)  # vs and vr held at these fractions of vdd
WORKERS = 2             # ngspice runs at a time


def sample(c, rd, case, vs, vsrv, header=None):
    """Mean currents of main, replica and ifvc over CYCLES periods, vs and vr held at VS and vsrv at
    VSRV."""
    t1 = 1 / FREF
    t2 = t1 + CYCLES / FREF
    tstop = t2 + 0.1e-9
    trims = {f"trim{4 - k}": f"{c.vdd * b:g}" for k, b in enumerate(C.bits(CODE, 5))}
    text = (HERE / "fvc_mismatch.sp").read_text().format(
        case=case, tag=c.tag, header=header or c.header_text, cells=C.cells(LEAVES),
        nodeset="\n".join(f".nodeset v(xbias.{n})={v:g}" for n, v in NODESET[c.name].items()),
        vdd=f"{c.vdd:g}", vcc=f"{c.vcc:g}", vs=f"{vs:.6g}", vsrv=f"{vsrv:.7g}",
        t1=f"{t1:.6g}", t2=f"{t2:.6g}", tstop=f"{tstop:.6g}", **trims)
    log = C.ngspice(text, rd, case)
    d = C.read_wrdata(rd / f"{case}.dat")
    C.reached(d[:, 0], tstop, f"{case}.dat")
    i_m, i_r, i_f = (C.meas(log, k) for k in ("i_main", "i_rep", "i_fvc"))
    if abs(i_f) < IFVC_MIN:
        raise C.BenchError(f"{case}: ifvc {i_f * 1e6:.3f} uA, bias_gen not at its working point")
    return i_m, i_r, i_f


def error_pct(s):
    i_m, i_r, i_f = s
    return 100 * (i_m - i_r) / abs(i_f)


def settle(c, ex, vs, tag):
    """Secant search on vsrv for a zero replica current on the nominal circuit at VS."""
    def nominal(v):
        return v, sample(c, C.rundir("fvc_mismatch", c, f"{tag}vsrv_{v:.5f}"), "nominal", vs, v)

    runs = list(ex.map(nominal, VSRV_GUESS))
    for _ in range(VSRV_TRIES):
        (v0, s0), (v1, s1) = runs[-2], runs[-1]
        if abs(s1[1]) <= VSRV_TOL * abs(s1[2]):
            return v1, s1, len(runs)
        if s1[1] == s0[1]:
            break
        runs.append(nominal(v1 - s1[1] * (v1 - v0) / (s1[1] - s0[1])))
    raise C.BenchError(f"vsrv search at vs {vs:g} V: replica current not zero after "
                       f"{len(runs)} runs: " + ", ".join(f"{v:.5f} V {s[1] * 1e9:.3f} nA" for v, s in runs))


def run(c):
    res = {}
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        for fr in VS_FRACS:
            # names at mid range as before, suffixed at 0.2 and 0.8 vdd
            tag = "" if fr == 0.5 else f"_vs{int(fr * 100)}"
            vs = fr * c.vdd
            vsrv, nom, n_runs = settle(c, ex, vs, tag[1:] + "_" if tag else "")
            # one run folder a seed, so runs side by side share no .spiceinit
            jobs = {s: ex.submit(sample, c, C.rundir("fvc_mismatch", c, f"seed_{s}{tag}"),
                                 f"seed_{s}", vs, vsrv, c.mismatch_header(s)) for s in SEEDS}
            res[tag] = vsrv, nom, n_runs, {s: j.result() for s, j in jobs.items()}
    for tag, (vsrv, nom, n_runs, mm) in res.items():
        err = np.array([error_pct(mm[s]) for s in SEEDS])
        C.figure(f"vsrv_v{tag}", vsrv)
        C.figure(f"vsrv_runs{tag}", n_runs, "{:d}")
        C.figure(f"ifvc_ua{tag}", abs(nom[2]) * 1e6)
        # main path's balance error, % of ifvc Tref, nominal and over the seeded samples
        C.figure(f"mismatch_nominal_pct{tag}", error_pct(nom))
        C.figure(f"mismatch_mean_pct{tag}", float(np.mean(err)))
        C.figure(f"mismatch_sigma_pct{tag}", float(np.std(err, ddof=1)))
        C.figure(f"mismatch_samples{tag}", len(err), "{:d}")
        if len(set(np.round(err, 9))) < len(err):
            raise C.BenchError(f"samples repeat, the seeds gave the same circuit: {err}")


if __name__ == "__main__":
    C.main("fvc_mismatch", run)
