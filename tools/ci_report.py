#!/usr/bin/env python3
"""After `signoff run signoff/coedra.toml`: print signoff/pending and each bench's own run time
(design-review DR-10), and judge the project's own checks on figures that the signoff benches print
beside their rows:

  tuning.drift_vc_*_pct   a second review's case 1: the band chosen by the search rule at one
                          temperature end reaches the rate at the other inside 20..80 % of vdd

Reads build/signoff/coedra/report.json and each run's command.log beside it (every printed
"name = number"). Exits non-zero if the report or a run's log is missing, or an own check fails
that signoff/pending does not list (key own/BENCH.FIGURE@CORNER_tTEMP)."""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff" / "coedra"
rep = OUT / "report.json"
if not rep.exists():
    sys.exit(f"ci_report: no {rep}: signoff did not run")
report = json.loads(rep.read_text())

print("==== signoff/pending (every row, cell and fault not met or not built yet)")
print((ROOT / "signoff" / "pending").read_text().rstrip())

pending = {l.split()[0] for l in (ROOT / "signoff" / "pending").read_text().splitlines()
           if l.strip() and not l.startswith("#")}
figures = {}   # bench -> run -> name -> [values]
for log in sorted(OUT.glob("spec/*/*/command.log")):
    bench, run = log.parent.parent.name, log.parent.name.replace("_temp_", "_t")
    vals = figures.setdefault(bench, {}).setdefault(run, {})
    for line in log.read_text().splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if m:
            vals.setdefault(m.group(1), []).append(float(m.group(2)))
if not figures:
    sys.exit("ci_report: no run log under build/signoff/coedra/spec")

print("==== bench run times (time_s, from each bench's own clock)")
missing = []
for bench, runs in sorted(figures.items()):
    for run, vals in sorted(runs.items()):
        if "time_s" in vals:
            print(f"  {bench:8s} {run:18s} {vals['time_s'][-1]:8.1f} s")
        else:
            missing.append(f"{bench}@{run}")
if missing:
    print("  no time_s (the run failed before its end): " + ", ".join(missing))

print("==== own checks on the signoff benches' figures")
n_fail = 0
n_pass = 0
for run, vals in sorted(figures.get("tuning", {}).items()):
    drift = {k: v for k, v in vals.items() if k.startswith("drift_vc_")}
    if not drift:
        key = f"own/tuning.drift@{run}"
        print(f"FAIL  {key}  no drift figure printed")
        n_fail += 1
    for k, v in sorted(drift.items()):
        key = f"own/tuning.{k}@{run}"
        ok = all(20 <= x <= 80 for x in v)
        if ok:
            n_pass += 1
            print(f"PASS  {key}  {v[-1]:.1f} in [20, 80]")
        elif key in pending:
            n_pass += 1
            print(f"MISS  {key}  {v[-1]:.1f} not in [20, 80] (listed in signoff/pending)")
        else:
            n_fail += 1
            print(f"FAIL  {key}  {v[-1]:.1f} not in [20, 80]")
print(f"==== signoff verdict: {report['verdict']}")
print(f"{n_pass} passed, {n_fail} failed")
sys.exit(1 if n_fail else 0)
