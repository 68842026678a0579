#!/usr/bin/env python3
"""Tests of tools/datasheet.py and tools/plots.py on synthetic run trees."""
import shutil
import struct
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "coedra.limits.toml"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

GIT = ["git", "-c", "user.name=coedra-test", "-c", "user.email=test@localhost",
       "-c", "commit.gpgsign=false", "-c", "init.defaultBranch=main"]
STEP_TAGS = ["tt_t27", "ss_hot_t105", "ff_cold_t-40"]
results = []
trees = []


def record(name, ok, detail=""):
    results.append(bool(ok))
    print(f"{'PASS' if ok else 'FAIL'}  {name}  {detail}", flush=True)


class Tree:
    """A throw-away git repository holding a few bench files, and a run tree beside it."""

    def __init__(self):
        self.dir = Path(tempfile.mkdtemp(prefix="coedra-tools-"))
        trees.append(self.dir)
        self.repo = self.dir / "repo"
        self.runs = self.dir / "runs"
        for f in ("benches/step.py", "benches/settle.sp", "benches/cycles.py", "benches/power.py",
                  "benches/tuning.py", "benches/lib/coedra.py", "docs/notes.md"):
            p = self.repo / f
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(f"# {f}\n")
        (self.repo / "benches/step.py").write_text("DECK = 'settle.sp'\n")
        self.git("init", "-q")
        self.head = self.commit()

    def git(self, *args):
        return subprocess.run([*GIT, "-C", str(self.repo), *args], capture_output=True, text=True,
                              check=True).stdout.strip()

    def commit(self):
        self.git("add", "-A")
        self.git("commit", "-q", "-m", "change")
        return self.git("rev-parse", "HEAD")

    def change(self, path):
        with open(self.repo / path, "a") as f:
            f.write("# changed\n")
        self.head = self.commit()

    def run(self, bench, folder, figures, commit=None, command=None, root="runs"):
        d = self.dir / root / bench / folder
        d.mkdir(parents=True, exist_ok=True)
        corner = folder.split("_t")[0]
        lines = [f"# {command or f'python3 benches/{bench}.py --corner {corner}'}",
                 f"# commit {commit or self.head}"] + [f"{n} = {v}" for n, v in figures]
        (d / "figures.txt").write_text("\n".join(lines) + "\n")
        return d

    def rows(self, roots=None):
        table, _, _ = datasheet.rows(LIMITS, CASES / "tools_pending", roots or [self.runs], self.repo)
        return {r["name"]: r for r in table}

    def tool(self, script, *args):
        return subprocess.run([sys.executable, str(ROOT / "tools" / script), "--runs", str(self.runs),
                               "--repo", str(self.repo), *args], capture_output=True, text=True)

    def datasheet(self):
        readme = self.dir / "README.md"
        if not readme.exists():
            shutil.copy(CASES / "tools_readme.md", readme)
        return self.tool("datasheet.py", "--limits", str(LIMITS), "--pending",
                         str(CASES / "tools_pending"), "--datasheet", str(self.dir / "datasheet.md"),
                         "--readme", str(readme))

    def close(self):
        shutil.rmtree(self.dir, ignore_errors=True)


def step_tree(values, name="lock_offset_ps"):
    t = Tree()
    for tag, v in zip(STEP_TAGS, values):
        t.run("step", tag, [(name, v)])
    return t


# ---------------------------------------------------------------- rows
def test_range_worst():
    for values, worst in (((-97, 0, 96), -97), ((96, 0, -97), -97), ((-96, 0, 97), 97),
                          ((97, 0, -96), 97)):
        t = step_tree(values)
        r = t.rows()["closed_loop_lock"]
        record(f"range row {values}: worst {worst}, met",
               r["worst"] == worst and r["status"] == "met" and (r["lo"], r["hi"]) == (min(values), max(values)),
               f"{r['worst']} {r['status']}")
        t.close()


def test_upper_bound():
    for values in ((12, 25, 18), (25, 12, 18), (18, 12, 25)):
        t = step_tree(values, "error_pct")
        r = t.rows()["model_match"]
        record(f"upper bound {values}: worst 25, not met", r["worst"] == 25 and r["status"].startswith("NOT MET"),
               f"{r['worst']} {r['status']}")
        t.close()
    t = step_tree((12, 19.5, 18), "error_pct")
    r = t.rows()["model_match"]
    record("upper bound met while still on the pending list", r["worst"] == 19.5 and r["status"] == "met",
           f"{r['worst']} {r['status']}")
    t.close()


def test_missing_corner():
    t = Tree()
    t.run("step", "tt_t27", [("lock_offset_ps", 10)])
    t.run("step", "ss_hot_t105", [("lock_offset_ps", 20)])
    r = t.rows()["closed_loop_lock"]
    record("a corner with no run is not met",
           r["status"] == "NOT MET" and r["missing"] == ["no run at ff_cold_t-40"], f"{r['status']} {r['missing']}")
    t.run("step", "ff_cold_t-40", [("lock_offset_ps", 5)], command="python3 benches/step.py --corner ff_cold  (FAILED)")
    r = t.rows()["closed_loop_lock"]
    record("a failed run is not met", r["status"] == "NOT MET" and r["missing"] == ["run failed at ff_cold_t-40"],
           f"{r['status']} {r['missing']}")
    r = t.rows()["closed_loop_settled"]
    record("a run without the row's figure is not met",
           r["status"] == "NOT MET" and r["n"] == 0 and len(r["missing"]) == 3, f"{r['missing']}")
    t.close()


def test_sum_and_least():
    cases = (
        ({"tt_t27": [0, 0], "ss_hot_t105": [0, 0], "ff_cold_t-40": [0, 0]}, 0, "met"),
        ({"tt_t27": [0, 1], "ss_hot_t105": [0, 0], "ff_cold_t-40": [0, 0]}, 1, "NOT MET"),
        ({"tt_t27": [0, 0], "ss_hot_t105": [0, 0], "ff_cold_t-40": [2, 0]}, 2, "NOT MET"),
        ({"tt_t27": [1, 1], "ss_hot_t105": [0, 0], "ff_cold_t-40": [0, 0]}, 2, "NOT MET"),
        ({"tt_t27": [-1, 1], "ss_hot_t105": [0, 0], "ff_cold_t-40": [0, 0]}, 0, "NOT MET"),
    )
    for counts, worst, status in cases:
        t = Tree()
        for tag, v in counts.items():
            t.run("cycles", tag, [("count_error", x) for x in v])
        r = t.rows()["cycles_count"]
        record(f"count_error summed {list(counts.values())}: {worst}, {status}",
               r["worst"] == worst and r["status"] == status, f"{r['worst']} {r['status']}")
        t.close()
    for pulls, least, status in (
            ({"tt_t27": [30, 12], "ss_hot_t105": [40, 15], "ff_cold_t-40": [11, 50]}, 11, "met"),
            ({"tt_t27": [12, 30], "ss_hot_t105": [15, 40], "ff_cold_t-40": [50, 8]}, 8, "NOT MET"),
            ({"tt_t27": [8, 30], "ss_hot_t105": [15, 40], "ff_cold_t-40": [50, 11]}, 8, "NOT MET")):
        t = Tree()
        for tag, v in pulls.items():
            t.run("cycles", tag, [("pull_ps", x) for x in v])
        r = t.rows()["cycles_correction"]
        record(f"pull_ps least {list(pulls.values())}: {least}, {status}",
               r["worst"] == least and r["status"] == status and r["n"] == 6, f"{r['worst']} {r['status']}")
        t.close()


def test_corners_of_rows():
    t = Tree()
    t.run("power", "tt_t27", [("total_mw", 20.7), ("lock_offset_ps", -30), ("drift_ps", 12)])
    r = t.rows()
    record("tt-only row met by a tt run", r["power"]["status"] == "met" and r["lock_tt"]["status"] == "met",
           f"{r['power']['status']} {r['lock_tt']['status']}")
    record("drift of 12 ps is not met", r["lock_tt_settled"]["status"] == "NOT MET")
    temps = {"tt": (50, 60), "ss_hot": (40, 70), "ff_cold": (55, None)}
    for corner, (cold, hot) in temps.items():
        for temp, v in ((-40, cold), (105, hot)):
            if v is not None:
                t.run("tuning", f"{corner}_temp_{temp}", [("vc_3g5_pct", v)],
                      command=f"signoff run signoff/coedra.toml: bench tuning at {corner}, {temp} C")
    r = t.rows()["band_3g5"]
    record("band row needs both temperature ends of every corner",
           r["status"] == "NOT MET" and r["missing"] == ["no run at ff_cold_t105"] and r["worst"] == 70,
           f"{r['status']} {r['missing']} {r['worst']}")
    record("signoff's run named", "`signoff run signoff/coedra.toml, bench tuning` at" in r["runs"], r["runs"])
    t.close()


def test_pending():
    t = Tree()
    r = t.rows()
    record("no run and not pending: not met", r["bw_n16"]["status"] == "NOT MET", r["bw_n16"]["status"])
    record("pending by a wildcard key", r["logic_bench"]["status"] == "pending: the logic is not built",
           r["logic_bench"]["status"])
    record("stretch row pending by its own key",
           r["jitter_stretch"]["status"].startswith("pending: not measured") and r["jitter_stretch"]["stretch"])
    names = [s for s in ("closed_loop_settled", "cycles_count", "cycles_correction", "lock_tt",
                         "lock_tt_settled", "logic_reset", "logic_hold_fast") if s not in r]
    record("every row of the locked limits", not names, f"missing {names}")
    t.close()


def test_first_tree_wins():
    t = Tree()
    t.run("step", "tt_t27", [("lock_offset_ps", -50)])
    t.run("step", "tt", [("lock_offset_ps", 70)], root="signoff",
          command="signoff run signoff/coedra.toml: bench step at tt, 27 C")
    r = t.rows([t.dir / "signoff", t.runs])["closed_loop_lock"]
    record("the first tree's run of a corner wins", r["lo"] == 70 and r["n"] == 1, f"{r['lo']}")
    t.close()


# ---------------------------------------------------------------- refusals
def refused(t, words):
    r = t.datasheet()
    return r.returncode != 0 and all(w in r.stderr for w in words), r.stderr.strip().splitlines()[-1:]


def test_refusals():
    t = Tree()
    t.run("step", "tt_t27", [("lock_offset_ps", 10)])
    t.change("docs/notes.md")
    r = t.datasheet()
    record("a change outside the bench keeps its figure", r.returncode == 0, r.stderr.strip()[-200:])
    t.change("benches/power.py")
    record("another bench's change keeps its figure", t.datasheet().returncode == 0)
    for path in ("benches/step.py", "benches/settle.sp", "benches/lib/coedra.py"):
        t2 = Tree()
        t2.run("step", "tt_t27", [("lock_offset_ps", 10)])
        t2.change(path)
        r = t2.datasheet()
        row = [l for l in (t2.dir / "README.md").read_text().splitlines()
               if l.startswith("| closed_loop_lock ")]
        ok = (r.returncode == 0 and len(row) == 1 and "| 10 (10 .. 10, 1)" in row[0]
              and f"changed since: {path}" in row[0] and "STALE" in row[0])
        record(f"stale figure shown and marked ({path} changed)", ok, row[:1] or r.stderr.strip()[-200:])
        t2.close()
    t.close()
    for commit, words in (("+modified", ["differed from commit"]), ("unknown", ["unknown commit"]),
                          ("0123456789abcdef0123456789abcdef01234567", ["not found"])):
        t = Tree()
        t.run("step", "tt_t27", [("lock_offset_ps", 10)],
              commit=t.head + commit if commit.startswith("+") else commit)
        ok, last = refused(t, words)
        record(f"run at commit {commit[:10]} refused", ok, last)
        t.close()


def test_garbled():
    for name, text in (("no commit line", "# python3 benches/step.py --corner tt\nlock_offset_ps = 10\n"),
                       ("a bad number", "# python3 benches/step.py --corner tt\n# commit HEAD\nlock_offset_ps = 1.2.3\n"),
                       ("a cut line", "# python3 benches/step.py --corner tt\n# commit HEAD\nlock_offs\n"),
                       ("an empty file", "")):
        t = Tree()
        d = t.run("step", "tt_t27", [])
        (d / "figures.txt").write_text(text.replace("HEAD", t.head))
        ok, last = refused(t, ["figures.txt"])
        record(f"garbled figures.txt fails ({name})", ok, last)
        t.close()


def test_outputs():
    t = Tree()
    for tag, v in zip(STEP_TAGS, (10, -20, 30)):
        t.run("step", tag, [("lock_offset_ps", v), ("drift_ps", 1)])
    r = t.datasheet()
    readme = (t.dir / "README.md").read_text()
    sheet = (t.dir / "datasheet.md").read_text()
    kept = readme.startswith("# A README") and readme.rstrip().endswith("Text below the table.")
    record("README: table between the markers, the rest kept",
           r.returncode == 0 and kept and "old table" not in readme and "| closed_loop_lock |" in readme,
           r.stderr.strip()[-200:])
    record("datasheet names each run's command and commit",
           f"`python3 benches/step.py --corner C` at tt_t27, ss_hot_t105, ff_cold_t-40, commit {t.head[:10]}" in sheet)
    (t.dir / "README.md").write_text("no markers\n")
    record("README without markers fails", t.datasheet().returncode != 0)
    t.close()


# ---------------------------------------------------------------- plots
def png_size(path):
    head = path.read_bytes()[:24]
    return struct.unpack(">II", head[16:24]) if head[:8] == b"\x89PNG\r\n\x1a\n" else None


def offsets(path, rows):
    path.write_text("t_ns,offset_ps\n" + "".join(f"{t},{o}\n" for t, o in rows))


def test_plots():
    t = Tree()
    out = t.dir / "plots"
    d = t.run("power", "tt_t27", [("lock_offset_ps", 12), ("drift_ps", -2)])
    offsets(d / "offsets.csv", [(300 + 8 * k, 800 * 0.97 ** k) for k in range(60)])
    (d / "vctrl.csv").write_text("t_ns,vctrl_v\n" + "".join(f"{300 + k},{0.6 + 1e-4 * k}\n" for k in range(400)))
    for tag in STEP_TAGS:
        d = t.run("step", tag, [("lock_offset_ps", 5), ("step_time_ns", 700), ("model_step_time_ns", 700)])
        offsets(d / "offsets.csv", [(300 + 8 * k, 600 * 0.95 ** k + (200 if k > 50 else 0)) for k in range(80)])
        offsets(d / "model_offsets.csv", [(300 + 8 * k, 590 * 0.95 ** k + (200 if k > 50 else 0)) for k in range(80)])
    r = t.tool("plots.py", "lock", "settle", "--out", str(out))
    sizes = [png_size(out / f) if (out / f).exists() else None for f in ("lock.png", "settle.png")]
    record("lock and settle plots made, 600 x 400", r.returncode == 0 and sizes == [(600, 400)] * 2,
           f"{sizes} {r.stderr.strip()[-200:]}")
    (t.runs / "step" / "ff_cold_t-40" / "model_offsets.csv").unlink()
    r = t.tool("plots.py", "settle", "--out", str(out))
    record("settle plot fails without a corner's model offsets",
           r.returncode != 0 and "model_offsets.csv" in r.stderr, r.stderr.strip()[-200:])
    (t.runs / "power" / "tt_t27" / "offsets.csv").write_text("t_ns,offset_ps\n1.0,abc\n2.0,3\n")
    r = t.tool("plots.py", "lock", "--out", str(out))
    record("lock plot fails on a garbled offsets.csv", r.returncode != 0 and "offsets.csv" in r.stderr,
           r.stderr.strip()[-200:])
    t.change("benches/step.py")
    r = t.tool("plots.py", "settle", "--out", str(out))
    record("settle plot refuses a stale run", r.returncode != 0 and "changed since" in r.stderr,
           r.stderr.strip()[-200:])
    t.close()
    t = Tree()
    t.run("step", "tt_t27", [("lock_offset_ps", 5)])
    r = t.tool("plots.py", "settle", "--out", str(t.dir / "plots"))
    record("settle plot fails with a corner missing", r.returncode != 0 and "no run of step" in r.stderr,
           r.stderr.strip()[-200:])
    t.close()


def main():
    for test in (test_range_worst, test_upper_bound, test_missing_corner, test_sum_and_least,
                 test_corners_of_rows, test_pending, test_first_tree_wins, test_refusals, test_garbled,
                 test_outputs, test_plots):
        try:
            test()
        except Exception as e:   # a test that cannot run fails
            record(test.__name__, False, f"{type(e).__name__}: {e}")
    for d in trees:
        shutil.rmtree(d, ignore_errors=True)
    n_fail = results.count(False)
    print(f"{len(results) - n_fail} passed, {n_fail} failed")
    sys.exit(1 if n_fail else 0)


if __name__ == "__main__":
    main()
