#!/usr/bin/env python3
"""reset bench: coedra_logic in Icarus, every output bit after reset with its inputs held."""
import re
import shutil
import subprocess
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra

BENCH = "reset"
ROOT = coedra.ROOT
TESTBENCH = ROOT / "tb" / "reset_tb.sv"
# en, preset, run, vsel, band, trim, m (17 bits) and hrdata's 16 bits at each of 16 addresses
OUTPUT_BITS = 17 + 16 * 16
TIMEOUT_S = 120


def parse(log):
    """(output_bits, unknown_outputs) from the testbench's log; fails unless it ran to its end."""
    if "reset test finished" not in log:
        raise coedra.BenchError("the reset testbench did not finish")
    values = {}
    for name in ("output_bits", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)\s*$", log, re.M)
        if len(found) != 1:
            raise coedra.BenchError(f"{name}: {len(found)} lines in the log, one expected")
        values[name] = int(found[0])
    return values["output_bits"], values["unknown_outputs"]


def simulate(sources, workdir):
    """Compile and run the testbench with SOURCES in WORKDIR; returns the simulation's log."""
    try:
        return _simulate(sources, workdir)
    except subprocess.TimeoutExpired as e:
        raise coedra.BenchError(f"{e.cmd[0]} had no result after {TIMEOUT_S} s")


def _simulate(sources, workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise coedra.BenchError(f"{tool} is missing")
    image = workdir / "reset_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(TESTBENCH),
         *map(str, sources)], capture_output=True, text=True, timeout=TIMEOUT_S)
    (workdir / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise coedra.BenchError(f"iverilog exit {compile_run.returncode}:\n{compile_run.stderr[-2000:]}")
    sim = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    log = sim.stdout + sim.stderr
    (workdir / "reset.log").write_text(log)
    if sim.returncode != 0:
        raise coedra.BenchError(f"vvp exit {sim.returncode}:\n{coedra.tail(log)}")
    return log


def run(c):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise coedra.BenchError("no rtl/*.sv")
    log = simulate(sources, coedra.rundir(BENCH, c))
    bits, unknown = parse(log)
    coedra.figure("unknown_outputs", unknown)
    coedra.figure("output_bits", bits)
    if bits != OUTPUT_BITS:
        raise coedra.BenchError(f"{bits} output bits checked, {OUTPUT_BITS} expected")


if __name__ == "__main__":
    coedra.main(BENCH, run)
