#!/usr/bin/env python3
"""The project's own tests (the README's test command runs them before `signoff run`).

1. Measurement code on known signals (tests/cases/): the bench library's parsers and the loop's
   edge, offset, frequency and sideband measures.
2. The committed netlists equal those that `make` writes now from the schematics.
3. The block benches of the design-review findings, each at the three corners, judged by the
   project's own limits in tests/cases/block_checks.toml.

A case that fails and is listed in signoff/pending (key "own/BENCH.FIGURE@CORNER") is printed as a
listed miss and does not fail the run; any other failure, and any bench that cannot run, fails it.
Benches run in parallel, one run folder and one ngspice thread each. Prints each bench's time and
ends with the line 'N passed, N failed'.
"""
import concurrent.futures as cf
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import coedra  # noqa: E402
import loop  # noqa: E402

results = []   # (name, ok, detail)


def record(name, ok, detail=""):
    results.append((name, bool(ok), detail))
    print(f"{'PASS' if ok else 'FAIL'}  {name}  {detail}", flush=True)


# ---------------------------------------------------------------- 1. measurement code
def test_meas_parser():
    log = (ROOT / "tests" / "cases" / "ngspice_meas.log").read_text()
    record("meas: parses a value", abs(coedra.meas(log, "tpd") - 1.234e-10) < 1e-16)
    for missing in ("absent", "failed_one"):
        try:
            coedra.meas(log, missing)
            record(f"meas: {missing} raises", False, "no error")
        except coedra.BenchError:
            record(f"meas: {missing} raises", True)


def synth_loop(offset_ps, f_div, ripple_v, t_stop=400e-9, dt=5e-12, vdd=1.2):
    """Ideal square waves: ref at 125 MHz, div at F_DIV lagging by OFFSET, vctrl with a ripple."""
    t = np.arange(0, t_stop, dt)
    ref = np.where((t * loop.FREF) % 1.0 < 0.5, vdd, 0.0)
    ph = (t - offset_ps * 1e-12) * f_div
    div = np.where(ph % 1.0 < 0.5, vdd, 0.0)
    div[t < offset_ps * 1e-12] = 0.0
    vctrl = 0.6 + ripple_v * np.cos(2 * np.pi * loop.FREF * t)
    z = np.zeros_like(t)
    return np.column_stack([t, ref, div, vctrl, z - 1e-3, z - 2e-3, z, z])


def test_loop_measures():
    for off in (-40.0, 0.0, 75.0):
        fig = loop.analyse(synth_loop(off, loop.FREF, 0.0), 1.2, 200e-9, 400e-9)
        record(f"loop: offset {off:+.0f} ps read back", abs(fig["lock_offset_ps"] - off) < 6,
               f"{fig['lock_offset_ps']:.1f} ps")
    fig = loop.analyse(synth_loop(0.0, 125.5e6, 0.0), 1.2, 200e-9, 400e-9)
    record("loop: 125.5 MHz read back", abs(fig["fdiv_mhz"] - 125.5) < 0.02, f"{fig['fdiv_mhz']:.4f}")
    record("loop: 0.4% off is not locked", not loop.locked(fig))
    fig = loop.analyse(synth_loop(0.0, loop.FREF, 0.0), 1.2, 200e-9, 400e-9)
    record("loop: exact lock is locked", loop.locked(fig))
    record("loop: supply currents read back",
           abs(fig["idd_ma"] - 1.0) < 1e-9 and abs(fig["icc_ma"] - 2.0) < 1e-9)
    # 1 mV of ripple at fref through Kv = 1.155 GHz/V: beta = 9.24e-3, sideband 20 log(beta/2)
    kv = 1.155e9
    fig = loop.analyse(synth_loop(0.0, loop.FREF, 1e-3), 1.2, 200e-9, 400e-9, kv_hz_per_v=kv)
    want = 20 * math.log10(kv * 1e-3 / loop.FREF / 2)
    record("loop: sideband of a known ripple", abs(fig["sideband_dbc"] - want) < 0.2,
           f"{fig['sideband_dbc']:.2f} dBc, expect {want:.2f}")


def test_pair_offsets():
    ref = np.arange(10) * 8e-9
    div = ref + 30e-12
    record("pairs: constant lag", np.allclose(loop.pair_offsets(ref, div), 30e-12))
    record("pairs: lead is negative", np.allclose(loop.pair_offsets(ref, ref - 50e-12)[1:], -50e-12))


# ---------------------------------------------------------------- 2. netlists current
def test_netlists():
    r = subprocess.run(["make", "-s", "check-netlist"], cwd=ROOT, capture_output=True, text=True)
    record("netlists: committed equal rebuilt", r.returncode == 0, (r.stdout + r.stderr).strip()[-300:])


# ---------------------------------------------------------------- 3. block benches
def pending_keys():
    p = ROOT / "signoff" / "pending"
    keys = set()
    if p.exists():
        for line in p.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def run_bench(bench, corner):
    t0 = time.time()
    r = subprocess.run([sys.executable, f"benches/{bench}.py", "--corner", corner], cwd=ROOT,
                       capture_output=True, text=True, timeout=3 * 3600)
    figs = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if m:
            figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return bench, corner, r.returncode, figs, time.time() - t0, r.stderr[-1500:]


def test_blocks(jobs):
    spec = tomllib.loads((ROOT / "tests" / "cases" / "block_checks.toml").read_text())
    pend = pending_keys()
    todo = [(b, c) for b in spec["bench"] for c in spec["bench"][b]["corners"]]
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        outs = list(ex.map(lambda bc: run_bench(*bc), todo))
    # every figure printed, for tools/datasheet.py: bench -> corner -> name -> [values]
    saved = {}
    for bench, corner, rc, figs, secs, err in outs:
        saved.setdefault(bench, {})[corner] = figs
    (ROOT / "build" / "tests").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "tests" / "figures.json").write_text(json.dumps(saved, indent=1))
    for bench, corner, rc, figs, secs, err in outs:
        print(f"time  {bench}@{corner}  {secs:.0f} s", flush=True)
        if rc != 0:
            record(f"{bench}@{corner}: runs", False, err.strip().splitlines()[-1] if err.strip() else f"exit {rc}")
            continue
        for chk in spec["bench"][bench]["check"]:
            name = chk["figure"]
            key = f"own/{bench}.{name}@{corner}"
            vals = figs.get(name)
            if not vals:
                record(key, False, "figure not printed")
                continue
            ok = all(("min" not in chk or v >= chk["min"]) and ("max" not in chk or v <= chk["max"])
                     for v in vals)
            shown = ", ".join(f"{v:.4g}" for v in vals)
            bound = f"[{chk.get('min', '-inf')}, {chk.get('max', 'inf')}]"
            if not ok and key in pend:
                print(f"MISS  {key}  {shown} not in {bound} (listed in signoff/pending)", flush=True)
                results.append((key, True, "listed miss"))
            else:
                record(key, ok, f"{shown} in {bound}" if ok else f"{shown} not in {bound}")


def main():
    jobs = int(os.environ.get("COEDRA_JOBS", "6"))
    test_meas_parser()
    test_pair_offsets()
    test_loop_measures()
    test_netlists()
    if "--quick" not in sys.argv:
        test_blocks(jobs)
    n_fail = sum(1 for _, ok, _ in results if not ok)
    print(f"{len(results) - n_fail} passed, {n_fail} failed")
    sys.exit(1 if n_fail else 0)


if __name__ == "__main__":
    main()
