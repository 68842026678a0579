"""The logic's own tests in Icarus: module testbenches, the reset bench's reader and the logic fault.

run_all(record) calls record(name, ok, detail) for each case; a missing simulator, a testbench
that fails to compile or does not finish is a failure.
"""
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import coedra  # noqa: E402
import reset  # noqa: E402

TIMEOUT_S = 120
FAULT = ROOT / "tests" / "cases" / "faults" / "band_search_end.patch"

# testbench: the RTL files it needs (None: all of rtl/), and its runs' plusargs
BENCHES = {
    "band_search_tb": (["edge_count", "band_search"], {"": []}),
    "lock_detect_tb": (["edge_count", "lock_detect"], {"": []}),
    "coedra_logic_tb": (None, {"hclk 50 MHz": [], "hclk 10 MHz": ["+hclk_half=50000"],
                               "hclk 200 MHz": ["+hclk_half=2500"]}),
}


def simulate(tree, bench, modules, workdir, plusargs=()):
    """Compile and run TREE/tb/BENCH.sv with TREE/rtl/MODULES; returns (finished, passed, log)."""
    image = Path(workdir) / f"{bench}.vvp"
    rtl = sorted((tree / "rtl").glob("*.sv")) if modules is None else \
        [tree / "rtl" / f"{m}.sv" for m in modules]
    sources = [str(tree / "tb" / f"{bench}.sv")] + [str(f) for f in rtl]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", bench, *sources],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if built.returncode != 0:
        return False, False, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=workdir, capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    log = ran.stdout + ran.stderr
    finished = ran.returncode == 0 and f"{bench}: " in log and "timed out" not in log
    lines = log.splitlines()
    passed = finished and lines.count("PASS") == 1 and not any(l.startswith("FAIL") for l in lines)
    return finished, passed, log


def summary(log):
    lines = [l for l in log.splitlines() if l.startswith(("FAIL", *BENCHES))]
    return "; ".join(lines[:4]) if lines else coedra.tail(log, 3).replace("\n", "; ")


def test_benches(record):
    for bench, (modules, runs) in BENCHES.items():
        for label, plusargs in runs.items():
            with tempfile.TemporaryDirectory() as d:
                finished, passed, log = simulate(ROOT, bench, modules, d, plusargs)
            name = f"rtl: {bench}" + (f" ({label})" if label else "")
            record(name, finished and passed, summary(log))


def test_fault(record):
    """The deliberate band-search fault, applied to a copy of rtl/ and tb/, fails band_search_tb."""
    if shutil.which("patch") is None:
        record("rtl: fault band_search_end fails band_search_tb", False, "patch is missing")
        return
    with tempfile.TemporaryDirectory() as d:
        tree = Path(d) / "tree"
        for part in ("rtl", "tb"):
            shutil.copytree(ROOT / part, tree / part)
        applied = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tree,
                                 capture_output=True, text=True)
        if applied.returncode != 0:
            record("rtl: fault band_search_end fails band_search_tb", False,
                   f"patch: {applied.stdout}{applied.stderr}")
            return
        finished, passed, log = simulate(tree, "band_search_tb", BENCHES["band_search_tb"][0], d)
    record("rtl: fault band_search_end fails band_search_tb", finished and not passed, summary(log))


STUB = """module coedra_logic (
    input logic hclk, hrst_n, hwe, input logic [3:0] haddr, input logic [15:0] hwdata,
    output logic [15:0] hrdata, input logic ref_clk, div_clk, up, dn,
    output logic en, preset, run, output logic [1:0] vsel, output logic [4:0] band, trim,
    output logic [1:0] m);
    assign hrdata = (haddr == 4'd5) ? 16'b0000_0000_0010_z000 : 16'd0;
    assign {en, preset, run, vsel, trim, m} = '0;
    assign band = 5'b0x000;
endmodule
"""


def test_reset_reader(record):
    """The reset bench counts X and Z bits (a stub top with one of each) and refuses a bad log."""
    with tempfile.TemporaryDirectory() as d:
        stub = Path(d) / "stub.sv"
        stub.write_text(STUB)
        try:
            bits, unknown = reset.parse(reset.simulate([stub], Path(d)))
            record("reset: stub with one X and one Z bit", bits == reset.OUTPUT_BITS and unknown == 2,
                   f"output_bits {bits}, unknown_outputs {unknown}")
        except coedra.BenchError as e:
            record("reset: stub with one X and one Z bit", False, str(e))
    good = "output_bits = 273\nunknown_outputs = 0\nreset test finished\n"
    record("reset: reads a finished log", reset.parse(good) == (273, 0))
    for name, log in (("unfinished", "output_bits = 273\nunknown_outputs = 0\n"),
                      ("no count", "output_bits = 273\nreset test finished\n"),
                      ("garbled count", "output_bits = 273\nunknown_outputs = x\nreset test finished\n"),
                      ("two counts", good + "unknown_outputs = 0\n")):
        try:
            reset.parse(log)
            record(f"reset: {name} log raises", False, "no error")
        except coedra.BenchError:
            record(f"reset: {name} log raises", True)


def run_all(record):
    missing = [t for t in ("iverilog", "vvp") if shutil.which(t) is None]
    if missing:
        record("rtl: Icarus present", False, " and ".join(missing) + " missing")
        return
    try:
        test_benches(record)
        test_fault(record)
        test_reset_reader(record)
    except subprocess.TimeoutExpired as e:
        record("rtl: simulations finish", False, f"{e.cmd[0]} ran past {TIMEOUT_S} s")


if __name__ == "__main__":
    failed = []

    def _record(name, ok, detail=""):
        print(f"{'PASS' if ok else 'FAIL'}  {name}  {detail}", flush=True)
        if not ok:
            failed.append(name)

    run_all(_record)
    sys.exit(1 if failed else 0)
