"""Shared plumbing for Coedra's command benches.

A bench runs under `signoff` (which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the
corner variables) or by hand (`python3 benches/NAME.py --corner tt`), in which case the same
header is written here from the corner table of the locked limits file. Either way a bench:
  - writes its decks into its own run folder, one ngspice thread a run;
  - fails (exit non-zero) when ngspice fails or a measure it needs is missing;
  - prints its figures as "name = number", its own run time as "time_s = N" and the CPU time
    of its ngspice runs as "cpu_s = N".
"""
import argparse
import fcntl
import os
import re
import resource
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Section names of the kit's corner libraries for each corner key.
_RES = {None: "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
_CAP = {None: "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}
_HBT = {None: "hbt_typ", "bcs": "hbt_bcs", "wcs": "hbt_wcs"}


class BenchError(RuntimeError):
    pass


def _limits():
    with open(ROOT / "signoff" / "coedra.limits.toml", "rb") as f:
        return tomllib.load(f)


def corners():
    """The three corners of the specification, from the locked limits file."""
    return {c["name"]: c for c in _limits()["corner"]}


def limit(row, key):
    """A bound of a locked row, e.g. limit("lock_tt", "max")."""
    rows = [r for r in _limits()["spec"] if r["name"] == row]
    if len(rows) != 1 or key not in rows[0]:
        raise BenchError(f"no {key} for row {row} in the limits file")
    return float(rows[0][key])


def bits(value, n):
    """VALUE as N bits, most significant first."""
    return [(value >> k) & 1 for k in reversed(range(n))]


class Corner:
    """One corner (and temperature) of a run, from signoff's environment or from the table."""

    def __init__(self, name=None, temp=None):
        env = os.environ
        self.under_signoff = "SIGNOFF_HEADER" in env
        if self.under_signoff:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vcc = float(env["SIGNOFF_VCC"])
            self.process = env["SIGNOFF_PROCESS"]
            self.seed = env.get("SIGNOFF_SEED", "")
            self.header_text = Path(env["SIGNOFF_HEADER"]).read_text()
            self.netlist_path = Path(env["SIGNOFF_NETLIST"])
            self.dir = Path(env["SIGNOFF_DIR"])
        else:
            c = corners()[name or "tt"]
            self.name = c["name"]
            self.vdd = float(c["vdd"])
            self.temp = float(temp if temp is not None else c["temp"])
            self.vcc = float(c["params"]["vcc"])
            self.process = c["process"]
            self.seed = ""
            self.header_text = self._header(c)
            self.netlist_path = None
            self.dir = None

    def _header(self, c, seed=None):
        p = c["process"]
        mm = "" if seed is None else "_mismatch"
        return "\n".join([
            f"* {c['name']} temp={self.temp:g} (written by benches/lib/coedra.py)",
            f".lib {MODELS}/cornerMOSlv.lib mos_{p}{mm}",
            f".lib {MODELS}/cornerMOShv.lib mos_{p}{mm}",
            f".lib {MODELS}/cornerRES.lib {_RES[c.get('res')]}{mm}",
            f".lib {MODELS}/cornerCAP.lib {_CAP[c.get('cap')]}",
            f".lib {MODELS}/cornerHBT.lib {_HBT[c.get('hbt')]}",
            f".lib {MODELS}/cornerDIO.lib dio_{p}",
            f".include {MODELS}/sg13g2_bondpad.lib",
            f".option seed={1 if seed is None else seed}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
            f".param vcc={self.vcc:g}",
            "",
        ])

    def mismatch_header(self, seed):
        """The corner's header with the kit's MOS and resistor mismatch, one sample a SEED."""
        return self._header(corners()[self.name], seed)

    @property
    def tag(self):
        return f"{self.name}_t{self.temp:g}"


def cells(names):
    """SPICE text of the leaf cells: signoff's netlist when run under it, else netlist/NAME.spice."""
    env_net = os.environ.get("SIGNOFF_NETLIST")
    if env_net:
        return Path(env_net).read_text()
    out = []
    for n in names:
        p = ROOT / "netlist" / f"{n}.spice"
        if not p.exists():
            raise BenchError(f"missing netlist {p}: run make netlist")
        out.append(p.read_text())
    return "\n".join(out)


def levels(names):
    """.include lines for hand-written SPICE levels in spice/."""
    return "\n".join(f".include {ROOT}/spice/{n}.spice" for n in names)


def rundir(bench, corner, sub=None):
    """The run folder: signoff's, or build/run/BENCH/CORNER_tTEMP by hand."""
    d = corner.dir if corner.dir else ROOT / "build" / "run" / bench / corner.tag
    if sub:
        d = d / sub
    d.mkdir(parents=True, exist_ok=True)
    return d


SPICEINIT = f"""* written by benches/lib/coedra.py: the kit's device models, one thread a run
set num_threads=1
set ngbehavior=hsa
osdi '{OSDI}/psp103.osdi'
osdi '{OSDI}/psp103_nqs.osdi'
osdi '{OSDI}/r3_cmc.osdi'
osdi '{OSDI}/mosvar.osdi'
"""


WALL_FACTOR = 4

# At most one ngspice run a core on the machine, whoever starts it (the sign-off's benches and the
# own tests together): a run takes a slot file's lock for its whole life. A run started at a lower
# priority (the own tests) takes a slot only while another is free, so the sign-off's runs are
# never kept waiting by it for long.
SLOTS = int(os.environ.get("COEDRA_SLOTS", str(os.cpu_count() or 1)))
SLOT_DIR = Path(os.environ.get("COEDRA_SLOT_DIR", "/tmp/coedra-ngspice-slots"))


def _try_slots(exclude=None):
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    for k in range(SLOTS):
        if k == exclude:
            continue
        f = open(SLOT_DIR / f"slot{k}", "w")
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return k, f
        except BlockingIOError:
            f.close()
    return None, None


def slot():
    """Wait for a free ngspice slot; returns the open, locked file (closing it frees the slot)."""
    low = os.nice(0) > 0
    while True:
        k, f = _try_slots()
        if f is not None:
            if not low:
                return f
            k2, f2 = _try_slots(exclude=k)
            if f2 is not None:
                f2.close()
                return f
            f.close()
        time.sleep(1.0 if low else 0.2)


def ngspice(deck_text, workdir, name="deck", timeout_s=3600, extra_osdi=(), fallbacks=()):
    """Write DECK into WORKDIR and run ngspice in batch mode; return the log text.

    Raises BenchError when ngspice exits non-zero, times out, or the log shows an error. A run
    stopped by "timestep too small" is run again with each deck text of FALLBACKS in turn (a finer
    step, then gear), since the kit's self-heating npn can stop a sound deck where its steps fall."""
    decks = [deck_text, *fallbacks]
    for k, text in enumerate(decks):
        try:
            return _ngspice(text, workdir, f"{name}_fallback{k}" if k else name, timeout_s, extra_osdi)
        except BenchError as e:
            if k == len(fallbacks) or "timestep too small" not in str(e).lower():
                raise
            print(f"{name}: timestep too small, run again as fallback {k + 1} of {len(fallbacks)}",
                  file=sys.stderr)


def _ngspice(deck_text, workdir, name, timeout_s, extra_osdi):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT + "".join(f"osdi '{p}'\n" for p in extra_osdi)
    (workdir / ".spiceinit").write_text(init)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    # The limit is on ngspice's own CPU time, so that a run at low priority beside the sign-off
    # is not cut by its wait; the wall clock only catches a run that never gets a core.
    def cpu_limit():
        resource.setrlimit(resource.RLIMIT_CPU, (int(timeout_s), int(timeout_s) + 10))

    held = slot()
    try:
        r = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=workdir,
                           timeout=WALL_FACTOR * timeout_s, capture_output=True, text=True,
                           preexec_fn=cpu_limit)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice had no result after {WALL_FACTOR * timeout_s} s of wall time on {deck}")
    finally:
        held.close()
    text = log.read_text() if log.exists() else ""
    if r.returncode == -signal.SIGXCPU:
        raise BenchError(f"ngspice used its {timeout_s} s of CPU time on {deck}")
    if r.returncode != 0:
        raise BenchError(f"ngspice exit {r.returncode} on {deck}:\n{tail(text)}\n{r.stderr[-2000:]}")
    bad = [l for l in text.splitlines() if _LOG_ERROR.search(l)]
    if bad:
        raise BenchError(f"ngspice reported errors on {deck}:\n" + "\n".join(bad[:20]))
    return text


_LOG_ERROR = re.compile(r"^\s*error\b|error on line|simulation interrupted|could not find a valid modelname|"
                        r"timestep too small|unknown subckt|no such vector|run simulation\(s\) aborted",
                        re.I)


def ngspice_paused(text, workdir, name, **kw):
    """ngspice for a deck whose control block pauses the run (stop, then resume).
    ngspice logs "simulation interrupted" at each pause, which coedra's log scan takes for an
    error; such a line passes here when the two lines before it are the stop condition and
    doAnalyses' note (which can repeat an earlier, recovered non-convergence instead of "pause
    requested"). Any other error line still fails."""
    try:
        return ngspice(text, workdir, name, **kw)
    except BenchError as e:
        if not str(e).startswith("ngspice reported errors"):
            raise
    path = Path(workdir) / f"{name}.log"
    raw = path.read_text()
    lines = [l for l in raw.splitlines() if l.strip()]
    bad = [l for k, l in enumerate(lines) if _LOG_ERROR.search(l)
           and not (re.fullmatch(r"\s*(tran )?simulation interrupted\s*", l, re.I) and k > 1
                    and re.match(r"\s*\d+\s*: condition met: stop", lines[k - 2], re.I)
                    and lines[k - 1].lower().startswith("doanalyses:"))]
    if bad:
        raise BenchError(f"ngspice reported errors on {path}:\n" + "\n".join(bad[:20]))
    return raw


def reached(t, t_stop, name="run"):
    """Fail unless the time vector T reaches T_STOP (ngspice can stop early and exit 0)."""
    if len(t) == 0 or t[-1] < t_stop * (1 - 1e-6) - 1e-12:
        got = t[-1] if len(t) else 0.0
        raise BenchError(f"{name}: data end at {got * 1e9:.3f} ns, short of {t_stop * 1e9:.3f} ns")


def tail(text, n=40):
    return "\n".join(text.splitlines()[-n:])


_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def meas(log, name):
    """Value of a .meas NAME (or a printed 'name = value') from an ngspice log; fails if absent."""
    vals = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{_NUM}", log, re.M | re.I)
    if not vals:
        raise BenchError(f"measure {name} missing or failed")
    for l in log.splitlines():
        if re.match(rf"^\s*{re.escape(name)}\s*=\s*failed", l, re.I):
            raise BenchError(f"measure {name} failed")
    return float(vals[-1])


def read_wrdata(path):
    """Columns of an ngspice wrdata file as an array (a first line of vector names is skipped)."""
    import numpy as np
    with open(path) as f:
        first = f.readline()
    header = any(c.isalpha() for c in first.replace("e", "").replace("E", ""))
    data = np.loadtxt(path, skiprows=1 if header else 0)
    if data.ndim == 1:
        data = data[None, :]
    return data


def start_nodeset(log, name="run"):
    """.nodeset lines of every node of the "Initial Transient Solution" table in an ngspice log:
    a later deck of the same circuit, alike at time 0, then finds its operating point in a few
    iterations instead of by gmin stepping."""
    m = re.search(r"^Initial Transient Solution\s*\n-+\s*\n\s*\nNode\s+Voltage\s*\n-+\s+-+\s*\n(.*?)\n\s*\n",
                  log, re.M | re.S)
    if not m:
        raise BenchError(f"{name}: no initial transient solution in the log")
    out = []
    for line in m.group(1).splitlines():
        f = line.split()
        if len(f) != 2:
            raise BenchError(f"{name}: unparsed line in the initial solution: {line!r}")
        if "#" not in f[0]:
            out.append(f".nodeset v({f[0]})={float(f[1]):.6g}")
    return "\n".join(out)


def npn_vce(netlist_text, subckt, inst, nodes, gnd="0"):
    """(name, v(c)-v(e)) for every npn of one instance of SUBCKT, from the netlist the bench uses."""
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*?)$(.*?)^\.ends", netlist_text,
                  re.M | re.S | re.I)
    if not m:
        raise BenchError(f"subckt {subckt} not in netlist")
    ports = m.group(1).split()
    if len(ports) != len(nodes):
        raise BenchError(f"{subckt}: {len(ports)} ports, {len(nodes)} nodes given")
    pmap = dict(zip(ports, nodes))

    def node(n):
        if n in pmap:
            n = pmap[n]
            return "0" if n == gnd else n
        return f"{inst}.{n}"

    out = []
    for line in m.group(2).splitlines():
        f = line.split()
        if len(f) >= 5 and f[0].upper().startswith("XQ") and "npn13g2" in line.lower():
            c, e = node(f[1]), node(f[3])
            out.append((f[0], f"v({c})" if e == "0" else f"v({c})-v({e})"))
    return out


_FIGS = []


def figure(name, value, fmt="{:.4g}"):
    """Print one figure as signoff reads it (and keep it for the run's figures.txt)."""
    line = f"{name} = {fmt.format(value)}"
    _FIGS.append(line)
    print(line, flush=True)


def commit():
    """HEAD's hash, with '+modified' when the work tree differs from it (a figure from such a run
    names no commit that made it)."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "unknown"
    return head + ("+modified" if dirty else "")


def main(bench, run, argv=None):
    """Run one bench: RUN(corner) yields nothing and prints figures. Times itself, prints time_s."""
    ap = argparse.ArgumentParser(description=f"Coedra bench {bench}")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    args = ap.parse_args(argv)
    t0 = time.time()
    corner = Corner(args.corner, args.temp)
    ok = True
    try:
        run(corner)
    except BenchError as e:
        print(f"{bench}: FAILED at {corner.tag}: {e}", file=sys.stderr, flush=True)
        ok = False
    figure("time_s", time.time() - t0, "{:.1f}")
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", child.ru_utime + child.ru_stime, "{:.1f}")
    # the run's figures beside its decks, with the command that made them (for the datasheet)
    if corner.under_signoff:
        cmd = (f"signoff run signoff/coedra.toml: bench {bench} at {corner.name}, "
               f"{corner.temp:g} C")
    else:
        cmd = f"python3 benches/{bench}.py --corner {corner.name}" + (
            f" --temp {args.temp:g}" if args.temp is not None else "")
    (rundir(bench, corner) / "figures.txt").write_text(
        f"# {cmd}{'' if ok else '  (FAILED)'}\n# commit {commit()}\n" + "\n".join(_FIGS) + "\n")
    if not ok:
        sys.exit(1)
