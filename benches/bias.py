#!/usr/bin/env python3
"""bias bench: bias_gen's currents into loads like the blocks', its preset voltages, power and HBT Vce."""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra

BENCH = "bias"
HERE = Path(__file__).resolve().parent
T_STOP = 8e-6
T_EN = 1e-6
T_START = 0.5e-6
NODES = ["en", "vsel1", "vsel0", "icp_ref", "i_ring", "i_ctl", "i_div", "i_buf", "vpre", "enhb",
         "vdd", "vcc", "0"]


def run(c):
    cells = coedra.cells(["bias_gen"])
    vces = coedra.npn_vce(cells, "bias_gen", "xb", NODES)
    if not vces:
        raise coedra.BenchError("no npn in bias_gen")
    # every HBT's Vce: enabled after its start-up (vsel steps included), through the start-up,
    # and with en low (bases held at their emitters)
    win = {"vce": (T_EN + T_START, T_STOP), "vstart": (T_EN, T_EN + T_START), "voff": (0, T_EN)}
    vce = "\n".join(f"let x_{n.lower()} = {e}" for n, e in vces) + "\n" + "\n".join(
        f"meas tran {k}_{n.lower()} max x_{n.lower()} from={a:g} to={b:g}"
        for n, _ in vces for k, (a, b) in win.items())
    text = (HERE / "bias.sp").read_text().format(tag=c.tag, header=c.header_text, cells=cells,
                                                 vdd=c.vdd, vcc=c.vcc, vce=vce)
    d = coedra.rundir(BENCH, c)
    log = coedra.ngspice(text, d, "bias")
    m = lambda n: coedra.meas(log, n)
    if m("t_end") < T_STOP * (1 - 1e-6):
        raise coedra.BenchError("bias run short of its stop time")
    for name in ["icp_ref", "i_ring", "i_div", "i_buf"]:
        coedra.figure(f"{name}_ua", m(f"{name}_a") * 1e6)
    vmid, vlo, vhi = m("vmid_v"), m("vlo_v"), m("vhi_v")
    coedra.figure("vmid_v", vmid)
    coedra.figure("vlo_v", vlo)
    coedra.figure("vhi_v", vhi)
    coedra.figure("vmid_err_mv", (vmid - c.vdd / 2) * 1e3)
    coedra.figure("vstep_v", vhi - vlo)
    coedra.figure("power_mw", -(m("idd_a") * c.vdd + m("icc_a") * c.vcc) * 1e3)
    off = max(abs(m(f"off_{n}_a")) for n in ["icp", "ring", "div", "buf"])
    coedra.figure("off_leak_na", off * 1e9)
    coedra.figure("startup_ns", (m("t_up") - 1.0e-6) * 1e9)
    worst = max(vces, key=lambda v: m(f"vce_{v[0].lower()}"))
    coedra.figure("vce_max_v", m(f"vce_{worst[0].lower()}"))
    coedra.figure("vce_start_max_v", max(m(f"vstart_{n.lower()}") for n, _ in vces))
    coedra.figure("vce_off_max_v", max(m(f"voff_{n.lower()}") for n, _ in vces))


if __name__ == "__main__":
    coedra.main(BENCH, run)
