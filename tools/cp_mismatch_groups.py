#!/usr/bin/env python3
"""The pump's random up/dn mismatch with the kit's mismatch on one group of its devices at a time."""
import argparse
import concurrent.futures as cf
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import coedra as C  # noqa: E402
import cp  # noqa: E402

# device groups of cp, by instance name
GROUPS = {
    "sink": r"XMN[SR]",
    "source": r"XMP[SR]",
    "switches_cascodes": r"XM[UDR]\d|XMNR?C",
    "servo": r"XMA[NP]\d",
}
DEVICE = re.compile(r"sg13_(lv|hv)_[np]mos|rppd|rsil|rhigh")


def names(group):
    if group == "pump":
        return lambda n: True
    if group == "rest":
        return lambda n: not any(re.fullmatch(p, n) for p in GROUPS.values())
    return lambda n: re.fullmatch(GROUPS[group], n) is not None


def cells(group, commit):
    """The bench's cells with mm_ok=0 on every device but the group's in cp."""
    text = C.cells(cp.LEAVES)
    if commit:
        old = subprocess.run(["git", "show", f"{commit}:netlist/cp.spice"], cwd=ROOT, check=True,
                             capture_output=True, text=True).stdout
        now = (ROOT / "netlist" / "cp.spice").read_text()
        if now not in text:
            raise C.BenchError("netlist/cp.spice not found in the bench's cells")
        text = text.replace(now, old)
    keep, out, sub = names(group), [], None
    for line in text.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            sub = f[1].lower()
        if f and f[0][0] in "Xx" and DEVICE.search(line) and not (sub == "cp" and keep(f[0].upper())):
            line += " mm_ok=0"
        out.append(line)
    return "\n".join(out)


def sample(c, rd, seed, text):
    f = cp.common(c, text)
    f.update(header=c.mismatch_header(seed), seed=seed)
    log = C.ngspice(cp.deck("cp_mismatch.sp", **f), rd / f"seed{seed}", "sample")
    up, dn = C.meas(log, "up_a"), C.meas(log, "dn_a")
    return 100 * (up - dn) / (0.5 * (up + dn))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("groups", nargs="+", choices=[*GROUPS, "rest", "pump"])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seeds", type=int, default=40)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--commit", help="the pump's netlist at this commit")
    a = ap.parse_args()
    c = C.Corner(a.corner)
    tag = a.commit or "worktree"
    for g in a.groups:
        text = cells(g, a.commit)
        rd = C.rundir("cp_mismatch_groups", c, f"{tag}_{g}")
        with cf.ThreadPoolExecutor(a.jobs) as ex:
            mm = list(ex.map(lambda s: sample(c, rd, s, text), range(1, a.seeds + 1)))
        C.figure(f"sigma_pct_{g}", statistics.stdev(mm), "{:.3g}")


if __name__ == "__main__":
    main()
