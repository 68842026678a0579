#!/usr/bin/env python3
"""After `signoff run signoff/coedra.toml`: print signoff/pending, each bench's run time, and the
project's own checks on figures that the signoff benches print beside their rows
(tests/cases/block_checks.toml, tables under [signoff])."""
import json
import re
import sys
import tomllib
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


def read_log(log, bench, run):
    vals = figures.setdefault(bench, {}).setdefault(run, {})
    for line in log.read_text().splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if m:
            vals.setdefault(m.group(1), []).append(float(m.group(2)))


for log in sorted(OUT.glob("spec/*/*/command.log")):
    read_log(log, log.parent.parent.name, log.parent.name.replace("_temp_", "_t"))
if not figures:
    sys.exit("ci_report: no run log under build/signoff/coedra/spec")
# the planted faults' runs, every bench of each fault under "faults"
for log in sorted(OUT.glob("faults/*/run/spec/*/*/command.log")):
    read_log(log, "faults", f"{log.parents[4].name}/{log.parent.parent.name}/{log.parent.name}")

print("==== bench run times (time_s wall and cpu_s of its ngspice runs, each bench's own)")
missing = []
for bench, runs in sorted(figures.items()):
    for run, vals in sorted(runs.items()):
        if "time_s" in vals:
            cpu = f"{vals['cpu_s'][-1]:8.1f} s CPU" if "cpu_s" in vals else "  no CPU time"
            print(f"  {bench:8s} {run:18s} {vals['time_s'][-1]:8.1f} s wall {cpu}")
        else:
            missing.append(f"{bench}@{run}")
if missing:
    print("  no time_s (the run failed before its end): " + ", ".join(missing))

print("==== own checks on the signoff benches' figures")
checks = tomllib.loads((ROOT / "tests" / "cases" / "block_checks.toml").read_text()).get("signoff", {})
n_fail = 0
n_pass = 0
for bench, spec in sorted(checks.items()):
    runs = figures.get(bench, {})
    if not runs:
        print(f"FAIL  own/{bench}  no run of the bench")
        n_fail += 1
    for run, vals in sorted(runs.items()):
        for chk in spec["check"]:
            names = [k for k in vals if k == chk["figure"] or
                     (chk["figure"].endswith("*") and k.startswith(chk["figure"][:-1]))]
            if not names:
                key = f"own/{bench}.{chk['figure']}@{run}"
                if key in pending:
                    n_pass += 1
                    print(f"MISS  {key}  not printed (listed in signoff/pending)")
                else:
                    n_fail += 1
                    print(f"FAIL  {key}  not printed")
            for k in sorted(names):
                key = f"own/{bench}.{k}@{run}"
                lo, hi = chk.get("min", float("-inf")), chk.get("max", float("inf"))
                shown = ", ".join(f"{x:.4g}" for x in vals[k])
                if all(lo <= x <= hi for x in vals[k]):
                    n_pass += 1
                    print(f"PASS  {key}  {shown} in [{lo:g}, {hi:g}]")
                elif key in pending:
                    n_pass += 1
                    print(f"MISS  {key}  {shown} not in [{lo:g}, {hi:g}] (listed in signoff/pending)")
                else:
                    n_fail += 1
                    print(f"FAIL  {key}  {shown} not in [{lo:g}, {hi:g}]")
# CI budget (architecture, section 7): each line's CPU-minutes beside this run's
BUDGET = [("own block benches", None, 60), ("tuning", "tuning", 45), ("step", "step", 45),
          ("cycles", "cycles", 75), ("power", "power", 40),
          ("model (3 corners), logic, reset", ("model", "logic", "reset", "faults"), 40),
          ("flow", "not built", 15),
          ("spur", "not built", 40), ("spe", "not built", 80), ("jitter", "not built", 20),
          ("the drawn ring", "not built", 10)]
print("==== CI budget, CPU-minutes of ngspice (architecture, section 7)")
own_times = ROOT / "build" / "tests" / "times.json"
own = json.loads(own_times.read_text()) if own_times.exists() else None
total = 0.0
for label, bench, line in BUDGET:
    if bench is None:
        if own is None:
            print(f"  {label:32s} {'no times (the own tests did not finish)':>24s} line {line}")
            continue
        cpu = [v.get("cpu_s") for v in own.values()]
        runs, minutes = len(cpu), sum(c for c in cpu if c is not None) / 60
        wall = sum(v["wall_s"] for v in own.values()) / 60
        short = sum(1 for c in cpu if c is None)
        if short:
            print(f"  {label}: {short} runs ended with no CPU time (not counted)")
    elif bench == "not built":
        print(f"  {label:32s} {'not built':>24s} line {line}")
        continue
    else:
        benches = bench if isinstance(bench, tuple) else (bench,)
        done = [v for b in benches for v in figures.get(b, {}).values() if "cpu_s" in v]
        runs = len(done)
        minutes = sum(v["cpu_s"][-1] for v in done) / 60
        wall = sum(v["time_s"][-1] for v in done) / 60
    total += minutes
    over = "  over its line" if minutes > line else ""
    print(f"  {label:32s} {runs:3d} runs {minutes:8.1f} CPU-min ({wall:7.1f} wall)   line {line}{over}")
print(f"  {'built benches, total':32s}          {total:8.1f} CPU-min   line 480 for the whole")

print(f"==== signoff verdict: {report['verdict']}")
print(f"{n_pass} passed, {n_fail} failed")
sys.exit(1 if n_fail else 0)
