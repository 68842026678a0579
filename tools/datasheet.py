#!/usr/bin/env python3
"""Generator of docs/datasheet.md and of the results table in README.md (between the markers
<!-- results:begin --> and <!-- results:end -->).

Every figure is read from a bench run's figures.txt (build/run/BENCH/CORNER_tTEMP/figures.txt,
written by benches/lib/coedra.py), whose first line is the command that made it; the tables name
that command. A row whose bench is not built reads "pending" with the reason from signoff/pending.
Nothing is typed in by hand: rerun the benches, then `python3 tools/datasheet.py`.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "run"


SIGNOFF = ROOT / "build" / "signoff" / "coedra" / "spec"
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import coedra  # noqa: E402

CORNER_TEMP = {n: c["temp"] for n, c in coedra.corners().items()}   # from the locked limits


def tag_of(folder):
    """CORNER_tTEMP from a run folder's name (signoff's CORNER or CORNER_temp_TEMP, or ours)."""
    if "_temp_" in folder:
        return folder.replace("_temp_", "_t")
    if folder in CORNER_TEMP:
        return f"{folder}_t{CORNER_TEMP[folder]}"
    return folder


def runs(bench):
    """{tag: (command, {name: [values]})} for every run of BENCH with a figures.txt: the last
    `signoff run` first (build/signoff/coedra/spec), else the bench run by hand (build/run)."""
    out = {}
    files = sorted((RUN / bench).glob("*/figures.txt")) + sorted((SIGNOFF / bench).glob("*/figures.txt"))
    for f in files:
        lines = f.read_text().splitlines()
        cmd = lines[0].lstrip("# ").strip()
        vals = {}
        for l in lines[1:]:
            m = re.match(r"^\s*(\w+)\s*=\s*(\S+)", l)
            if m:
                vals.setdefault(m.group(1), []).append(float(m.group(2)))
        out[tag_of(f.parent.name)] = (cmd, vals)
    return out


def pending():
    p = {}
    for l in (ROOT / "signoff" / "pending").read_text().splitlines():
        if l.strip() and not l.startswith("#"):
            k, _, r = l.partition("  ")
            p[k.strip()] = r.strip()
    return p


def limits():
    return tomllib.loads((ROOT / "signoff" / "coedra.limits.toml").read_text())


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


# The tags at which each row is judged (corner and temperature of the bench's runs).
ROW_TAGS = {
    "tuning": ["tt_t-40", "tt_t105", "ss_hot_t-40", "ss_hot_t105", "ff_cold_t-40", "ff_cold_t105"],
    "step": ["tt_t27", "ss_hot_t105", "ff_cold_t-40"],
    "power": ["tt_t27"],
}


def row_figure(spec):
    bench, name = spec["figure"].split(".")
    tags = ROW_TAGS.get(bench)
    if not tags:
        return None
    have = runs(bench)
    vals, cmds, missing = [], [], []
    for t in tags:
        if t in have and "(FAILED)" in have[t][0]:
            missing.append(f"{t} (the run failed)")
        elif t in have and name in have[t][1]:
            vals += [(v, t) for v in have[t][1][name]]
            cmds.append(have[t][0])
        else:
            missing.append(t)
    if not vals:
        return None
    lo = min(vals)
    hi = max(vals)

    def ok(v):
        return ("min" not in spec or v >= spec["min"]) and ("max" not in spec or v <= spec["max"])
    if "min" in spec and "max" in spec:
        worst = lo if (lo[0] - spec["min"]) < (spec["max"] - hi[0]) else hi
    else:
        worst = hi if "max" in spec else lo
    met = all(ok(v) for v, _ in vals) and not missing
    return {"lo": lo, "hi": hi, "worst": worst, "met": met, "missing": missing, "cmds": cmds,
            "n": len(vals)}


def fmt(x):
    return f"{x:.4g}"


def results_table():
    pend = pending()
    lines = ["| Row | Limit | Measured (worst; range over runs) | Status | Run that made it |",
             "|---|---|---|---|---|"]
    for spec in limits()["spec"]:
        name = spec["name"]
        stretch = spec.get("stretch", False)
        r = row_figure(spec)
        if r is None:
            reason = pend.get(f"coedra:spec:{name}", pend.get(name, "")) or (
                f"no finished run of bench {spec['figure'].split('.')[0]} was found when this "
                f"table was made")
            lines.append(f"| {name}{' (stretch)' if stretch else ''} | {bound(spec)} | pending | "
                         f"pending: {reason.split(';')[0]} | none yet |")
            continue
        rng = f"{fmt(r['worst'][0])} ({fmt(r['lo'][0])} .. {fmt(r['hi'][0])}, {r['n']} values)"
        status = "met" if r["met"] else "NOT MET"
        if r["missing"]:
            status += f"; no value at {', '.join(r['missing'])}"
        c0 = r["cmds"][0]
        cmd = (c0.split(":")[0] + f", bench {spec['figure'].split('.')[0]}" if c0.startswith("signoff")
               else c0.split(" --corner")[0] + " --corner C" + (" --temp T" if "--temp" in c0 else ""))
        lines.append(f"| {name}{' (stretch)' if stretch else ''} | {bound(spec)} | {rng} | "
                     f"{status} | `{cmd}`, {len(r['cmds'])} runs |")
    return "\n".join(lines)


def bench_tables():
    checks = tomllib.loads((ROOT / "tests" / "cases" / "block_checks.toml").read_text())["bench"]
    out = []
    for bench in ["tuning", "step", "power", "divider", "outbuf", "pfd", "dlf_phase", "dr9_phases",
                  "cp", "fvc", "preset", "bias", "model_loop"]:
        have = runs(bench)
        if not have:
            continue
        tags = list(have)
        names = []
        for t in tags:
            for n, v in have[t][1].items():
                if n not in names and len(v) == 1:
                    names.append(n)
        out.append(f"\n### {bench}\n")
        out.append("Runs: " + "; ".join(f"`{have[t][0]}`" for t in tags) + ".\n")
        if bench in checks:
            out.append("Own limits (tests/cases/block_checks.toml): " + ", ".join(
                f"{c['figure']} {bound(c)}" for c in checks[bench]["check"]) + ".\n")
        out.append("| figure | " + " | ".join(tags) + " |")
        out.append("|---|" + "---|" * len(tags))
        for n in names:
            cells = []
            for t in tags:
                v = have[t][1].get(n)
                cells.append(fmt(v[0]) if v and len(v) == 1 else ("" if not v else f"{len(v)} values"))
            out.append(f"| {n} | " + " | ".join(cells) + " |")
        multi = sorted({n for t in tags for n, v in have[t][1].items() if len(v) > 1})
        for n in multi:
            for t in tags:
                v = have[t][1].get(n)
                if v:
                    out.append(f"\n{n} at {t} ({len(v)} values): min {fmt(min(v))}, max {fmt(max(v))}")
    return "\n".join(out)


def main():
    res = results_table()
    ds = ROOT / "docs" / "datasheet.md"
    ds.write_text(f"""# Coedra datasheet (first cut, schematic with wire-load estimates)

Generated by tools/datasheet.py from the bench runs named in each table; do not edit by hand.
Each figure is the one that run printed. Corners: tt (1.2 / 2.5 V, 27 C), ss_hot (1.14 / 2.375 V,
105 C), ff_cold (1.26 / 2.625 V, -40 C); the band rows also at -40 and 105 C at each process corner.
The sign-off itself is `signoff run signoff/coedra.toml`; only its SIGNOFF PASS is signed off.

## Binding rows of the specification

{res}

## Bench figures by run
{bench_tables()}
""")
    rd = ROOT / "README.md"
    text = rd.read_text()
    a, b = "<!-- results:begin -->", "<!-- results:end -->"
    if a in text and b in text:
        head, rest = text.split(a, 1)
        _, tail = rest.split(b, 1)
        rd.write_text(f"{head}{a}\n<!-- generated by tools/datasheet.py from the bench runs; do not edit -->\n"
                      f"{res}\n{b}{tail}")
    print("docs/datasheet.md and README.md results written")


if __name__ == "__main__":
    main()
