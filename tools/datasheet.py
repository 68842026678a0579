#!/usr/bin/env python3
"""Datasheet and README results table from the bench runs."""
import argparse
import fnmatch
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "coedra"
RUN_ROOTS = [ROOT / "build" / "signoff" / CONFIG / "spec", ROOT / "build" / "run"]

# where a bench's figures come from
SOURCE = {
    "tuning": "schematic", "power": "schematic", "cycles": "schematic",
    "step": "schematic, model oscillator and dividers", "model": "model",
    "spur": "schematic, model oscillator", "spe": "schematic, model oscillator",
    "jitter": "estimate from schematic", "logic": "RTL in the model", "reset": "RTL",
    "flow": "routed logic",
}

# Figures printed more than once a run and judged by their sum. A lower bound's worst is its
# least value (cycles.pull_ps), an upper bound's its greatest, a range's the one nearest an end.
SUMMED = {"cycles.count_error"}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)$")
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


class DatasheetError(Exception):
    pass


@dataclass
class Run:
    bench: str
    tag: str
    folder: Path
    command: str = ""
    commit: str = ""
    failed: bool = False
    changed: list = field(default_factory=list)
    values: dict = field(default_factory=dict)


def read_run(run):
    """Fill RUN from its figures.txt: command line, commit line, then 'name = number' lines."""
    path = run.folder / "figures.txt"
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# ") or not lines[1].startswith("# commit "):
        raise DatasheetError(f"{path}: no command and commit lines")
    run.command = lines[0][2:].strip()
    run.failed = run.command.endswith("(FAILED)")
    run.command = run.command.removesuffix("(FAILED)").strip()
    run.commit = lines[1][len("# commit "):].strip()
    for n, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        m = FIGURE.match(line.strip())
        if not m:
            raise DatasheetError(f"{path}, line {n}: not a figure: {line.strip()!r}")
        run.values.setdefault(m[1], []).append(float(m[2]))
    return run


def bench_paths(bench, repo):
    """Every file a bench reads, as git pathspecs. A run folder named BENCH_VARIANT (power_5p,
    power_1100ns: the make targets' runs) is BENCH's."""
    while not (Path(repo) / "benches" / f"{bench}.py").exists() and "_" in bench:
        bench = bench.rsplit("_", 1)[0]
    script = Path(repo) / "benches" / f"{bench}.py"
    decks = sorted(set(re.findall(r"[\w-]+\.sp\b", script.read_text()))) if script.exists() else []
    return ([f"benches/{bench}.py", f"benches/{bench}*.sp"] + [f"benches/{d}" for d in decks]
            + ["benches/lib", "netlist", "spice", "model", "signoff/coedra.toml"])


def check_fresh(run, repo):
    """Refuse a run made at an unknown commit or in a modified work tree; list in RUN.changed the
    bench's files changed since its commit, so that its figures are shown marked."""
    where = f"{run.bench} at {run.tag} ({run.folder / 'figures.txt'})"
    c = run.commit
    if c == "unknown":
        raise DatasheetError(f"{where}: made at an unknown commit")
    if c.endswith("+modified"):
        raise DatasheetError(f"{where}: made in a work tree that differed from commit {c[:-9]}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", c):
        raise DatasheetError(f"{where}: unreadable commit {c!r}")
    r = subprocess.run(["git", "-C", str(repo), "diff", "--name-only", c, "HEAD", "--",
                        *bench_paths(run.bench, repo)], capture_output=True, text=True)
    if r.returncode != 0:
        raise DatasheetError(f"{where}: commit {c} not found in {repo}: {r.stderr.strip()}")
    run.changed = r.stdout.split()


def tag_of(folder, corners):
    """CORNER_tTEMP of a run folder: signoff's CORNER or CORNER_temp_TEMP, or a bench's own."""
    if "_temp_" in folder:
        return folder.replace("_temp_", "_t")
    if folder in corners:
        return f"{folder}_t{float(corners[folder]['temp']):g}"
    return folder


def collect(roots, corners, repo, bench="*"):
    """{bench: {tag: Run}} from ROOT/BENCH/FOLDER/figures.txt; the first root that has a tag wins.
    Fails naming every run refused."""
    runs, errors = {}, []
    for root in roots:
        for f in sorted(Path(root).glob(f"{bench}/*/figures.txt")):
            name, tag = f.parent.parent.name, tag_of(f.parent.name, corners)
            if tag in runs.get(name, {}):
                continue
            try:
                run = read_run(Run(name, tag, f.parent))
                check_fresh(run, repo)
            except DatasheetError as e:
                errors.append(str(e))
                continue
            runs.setdefault(name, {})[tag] = run
    if errors:
        raise DatasheetError("refused:\n  " + "\n  ".join(errors))
    return runs


def read_pending(path):
    out = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition("  ")
            out[key.strip()] = reason.strip()
    return out


def pending_reason(name, pending):
    for key, reason in pending.items():
        if key == name or fnmatch.fnmatchcase(f"{CONFIG}:spec:{name}", key):
            return reason
    return None


def required_tags(spec, corners):
    at = spec.get("at", {})
    if set(at) - {"temp"}:
        raise DatasheetError(f"row {spec['name']}: 'at' over {sorted(at)} is not read here")
    return [f"{n}_t{float(t):g}" for n in spec.get("corners", list(corners))
            for t in at.get("temp", [corners[n]["temp"]])]


def within(spec, v):
    return (not math.isnan(v) and ("min" not in spec or v >= spec["min"])
            and ("max" not in spec or v <= spec["max"]))


def margin(spec, v):
    if math.isnan(v):
        return -math.inf
    ends = []
    if "min" in spec:
        ends.append(v - spec["min"])
    if "max" in spec:
        ends.append(spec["max"] - v)
    return min(ends)


def bound(spec):
    if "min" in spec and spec["min"] == spec.get("max"):
        return f"exactly {spec['min']:g} {spec.get('unit', '')}".rstrip()
    parts = ([f">= {spec['min']:g}"] if "min" in spec else []) + (
        [f"<= {spec['max']:g}"] if "max" in spec else [])
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def fmt(x):
    return f"{x:.4g}"


def command_of(run):
    if run.command.startswith("signoff "):
        return run.command.split(":")[0] + f", bench {run.bench}"
    return re.sub(r"--temp \S+", "--temp T", re.sub(r"--corner \S+", "--corner C", run.command))


def runs_text(runs):
    """The runs named by command and commit: `CMD` at TAGS, commit HASH; ..."""
    groups = {}
    for r in runs:
        groups.setdefault((command_of(r), r.commit, tuple(r.changed)), []).append(r)
    out = []
    for (cmd, commit, changed), group in groups.items():
        if len(group) == 1 and not cmd.startswith("signoff "):
            cmd = group[0].command
        stale = f" (bench changed since: {', '.join(changed[:5])})" if changed else ""
        out.append(f"`{cmd}` at {', '.join(r.tag for r in group)}, commit {commit[:10]}{stale}")
    return "; ".join(out)


def evaluate(spec, runs, corners, pending):
    """One row: its worst figure, range, status and runs."""
    name, figure = spec["name"], spec["figure"]
    bench, fig = figure.split(".")
    have = runs.get(bench, {})
    judged, shown, used, missing = [], [], [], []
    for tag in required_tags(spec, corners):
        run = have.get(tag)
        if run is None:
            missing.append(f"no run at {tag}")
        elif run.failed:
            missing.append(f"run failed at {tag}")
            used.append(run)
        elif fig not in run.values:
            missing.append(f"no {fig} at {tag}")
            used.append(run)
        else:
            vals = run.values[fig]
            judged += vals
            shown += [sum(vals)] if figure in SUMMED else vals
            used.append(run)
    if judged and ("samples" in spec or "statistic" in spec):
        raise DatasheetError(f"row {name}: its statistic over mismatch samples is not read here")
    row = {"name": name, "stretch": spec.get("stretch", False), "limit": bound(spec),
           "source": SOURCE.get(bench, ""), "missing": missing, "runs": runs_text(used),
           "worst": None, "lo": None, "hi": None, "n": len(shown)}
    if shown:
        row["worst"] = min(shown, key=lambda v: margin(spec, v))
        row["lo"], row["hi"] = min(shown), max(shown)
    met = bool(judged) and not missing and all(within(spec, v) for v in judged + shown)
    reason = pending_reason(name, pending)
    out = any(not within(spec, v) for v in judged + shown)
    if met:
        row["status"] = "met"
    elif reason and not out:
        row["status"] = f"pending: {reason}"
    else:
        row["status"] = "NOT MET" + (f" (pending: {reason})" if reason else "")
    if any(r.changed for r in used):
        row["status"] = f"{row['status']}; STALE, bench changed since its run"
    return row


def rows(limits_path, pending_path, roots, repo):
    limits = tomllib.loads(Path(limits_path).read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    runs = collect(roots, corners, repo)
    pending = read_pending(pending_path)
    return [evaluate(s, runs, corners, pending) for s in limits["spec"]], runs, corners


def results_table(table):
    out = ["| Row | Limit | Measured (worst; range, values) | Source | Status | Runs |",
           "|---|---|---|---|---|---|"]
    for r in table:
        measured = (f"{fmt(r['worst'])} ({fmt(r['lo'])} .. {fmt(r['hi'])}, {r['n']})"
                    if r["n"] else "none")
        gaps = {}
        for m in r["missing"]:
            what, _, tag = m.rpartition(" at ")
            gaps.setdefault(what, []).append(tag)
        measured += "".join(f"; {what} at {', '.join(tags)}" for what, tags in gaps.items())
        name = r["name"] + (" (stretch, gates nothing)" if r["stretch"] else "")
        out.append(f"| {name} | {r['limit']} | {measured} | {r['source']} | {r['status']} | "
                   f"{r['runs'] or 'none'} |")
    return "\n".join(out)


def bench_tables(runs, corners, repo):
    checks_file = Path(repo) / "tests" / "cases" / "block_checks.toml"
    checks = tomllib.loads(checks_file.read_text())["bench"] if checks_file.exists() else {}
    order = list(corners)

    def key(tag):
        name, _, temp = tag.rpartition("_t")
        return (order.index(name) if name in order else len(order), name, float(temp or 0))

    out = []
    for bench in sorted(runs):
        tags = sorted(runs[bench], key=key)
        have = runs[bench]
        out.append(f"\n### {bench}\n")
        out.append("Runs: " + runs_text(have[t] for t in tags) + ".")
        failed = [t for t in tags if have[t].failed]
        if failed:
            out.append(f"The run failed at {', '.join(failed)}.")
        if bench in checks:
            out.append("Own limits: " + ", ".join(
                f"{c['figure']} {bound(c)}" for c in checks[bench]["check"]) + ".")
        names = list(dict.fromkeys(n for t in tags for n in have[t].values))
        out += ["", "| figure | " + " | ".join(tags) + " |", "|---|" + "---|" * len(tags)]
        for n in names:
            cells = []
            for t in tags:
                v = have[t].values.get(n, [])
                cells.append(fmt(v[0]) if len(v) == 1 else
                             f"{fmt(min(v))} .. {fmt(max(v))} ({len(v)})" if v else "")
            out.append(f"| {n} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def datasheet(table, runs, corners, repo):
    corner_text = ", ".join(
        f"{n} ({float(c['vdd']):g} / {float(c.get('params', {}).get('vcc', 0)):g} V, "
        f"{float(c['temp']):g} C)" for n, c in corners.items())
    return f"""# Coedra datasheet

Generated by tools/datasheet.py from the bench runs that each table names, with the commit each run
was made at; do not edit by hand. A schematic carries its estimated wire loads until it is drawn.
The sign-off itself is `signoff run signoff/coedra.toml`, and only its SIGNOFF PASS is signed off.

Corners: {corner_text}.
The band rows also run at -40 and 105 C at each process corner.

Supply order: vdd (1.2 V) must be up before or with vcc (2.5 V), with en low until both are up.
With vcc up and vdd down, bias_gen's enable level shifter has no defined state, so the block's
state is unknown until vdd comes up. Power down in the reverse order.

## Static phase error budget

The spe bench will judge the whole (30 mismatch samples a corner, not built yet). Until then each
term has a line, at the worst corner, from architecture section 7. Systematic terms add, random
terms (3 sigma) add as root-sum-square.

| Term | Systematic, ps | Random, 3 sigma, ps | Measured by |
|---|---|---|---|
| pump up/dn, 1.5 % systematic and 2 % random at a 300 ps reset pulse | 4.5 | 18 | cp bench (mismatch_pct, mismatch_sigma_pct) |
| pfd width mismatch | 5 | | pfd bench (mismatch_ps) |
| FVC main-to-replica, 2 % random of Tref/50 | 2 | 9.6 | fvc_mismatch bench |
| leakage at 105 C | 10 | | preset bench (leak_na), fvc bench (run_off_leak_fa) |
| switch injection | 10 | | step bench (term_rest_ps) |
| dlf_phase and preset-switch charge | 10 | | step bench (term_rest_ps) |
| pump charge across the lock range, 0.5 fC from mid range at 0.2 and 0.8 vdd | 7 | | cp bench (pair_q_dev_fc, pair_q_dev_ps) |
| dummy-node buffer's random offset, 0.14 fC a mV planned (0.054 measured) | | 15 | cp bench (dummy_offset_ps_3s) |
| sum | 48.5 | 25.3 | |

## Binding rows of the specification

{results_table(table)}

## Bench figures by run
{bench_tables(runs, corners, repo)}
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description="Coedra datasheet from the bench runs")
    ap.add_argument("--runs", action="append", type=Path,
                    help="a tree BENCH/RUN/figures.txt; earlier trees win (default: signoff's, then by hand)")
    ap.add_argument("--repo", type=Path, default=ROOT)
    ap.add_argument("--limits", type=Path, default=ROOT / "signoff" / "coedra.limits.toml")
    ap.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    ap.add_argument("--datasheet", type=Path, default=ROOT / "docs" / "datasheet.md")
    ap.add_argument("--readme", type=Path, default=ROOT / "README.md")
    args = ap.parse_args(argv)
    try:
        table, runs, corners = rows(args.limits, args.pending, args.runs or RUN_ROOTS, args.repo)
        readme = args.readme.read_text()
        if BEGIN not in readme or END not in readme:
            raise DatasheetError(f"{args.readme}: no {BEGIN} and {END} markers")
    except DatasheetError as e:
        sys.exit(f"datasheet: {e}")
    head, rest = readme.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    args.readme.write_text(f"{head}{BEGIN}\n<!-- generated by tools/datasheet.py from the bench runs; "
                           f"do not edit -->\n{results_table(table)}\n{END}{tail}")
    args.datasheet.write_text(datasheet(table, runs, corners, args.repo))
    print(f"{args.datasheet} and {args.readme} written")


if __name__ == "__main__":
    main()
