#!/usr/bin/env python3
"""bias bench: bias_gen's currents into diode loads like the blocks', its preset voltages and power.

One transient at the corner: en low for 1 us (off leakage), en high (start-up from the zero-current
state), then vsel = 00, 01, 10 in turn. vpre carries the dlf's preset load (104 pF through a
300 ohm switch) so that the voltages are read as the filter sees them.
Prints icp_ref_ua, i_ring_ua, i_div_ua, i_buf_ua, vmid_v, vlo_v, vhi_v, vmid_err_mv (vmid - vdd/2),
vstep_v (vhi - vlo), power_mw (both supplies, vsel = 00, currents into the loads included),
off_leak_na (largest output current with en low), startup_ns (en to i_ring within 2% of final).
"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra

BENCH = "bias"


def deck(c):
    return f"""* bias bench at {c.tag}
{c.header_text}
{coedra.cells(["bias_gen"])}
.param vd={c.vdd} vc={c.vcc}
vdd vdd 0 {{vd}}
vcc vcc 0 {{vc}}
* en low 1 us, then high; vsel 00 to 4 us, 01 to 6 us, 10 to 8 us
ven en 0 pwl(0 0 1u 0 1.01u {{vd}})
vs1 vsel1 0 pwl(0 0 6u 0 6.01u {{vd}})
vs0 vsel0 0 pwl(0 0 4u 0 4.01u {{vd}} 6u {{vd}} 6.01u 0)
xb en vsel1 vsel0 icp_ref i_ring i_ctl i_div i_buf vpre vdd vcc 0 bias_gen
* loads like the blocks': an nmos diode (cp) and npn13G2 diodes (ring, buffer; two for the dividers,
* which share i_div = 200 uA)
vmicp icp_ref icpd 0
xmd icpd icpd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vmring i_ring ringd 0
xq1 ringd ringd 0 0 npn13G2 Nx=1
vmdiv i_div divd 0
xq2 divd divd 0 0 npn13G2 Nx=1
xq2b divd divd 0 0 npn13G2 Nx=1
vmbuf i_buf bufd 0
xq3 bufd bufd 0 0 npn13G2 Nx=1
* the dlf's preset load: 104 pF behind 300 ohm
rpre vpre cpre 300
cpre cpre 0 104p
.options method=trap reltol=1e-4 abstol=1e-13
.control
tran 2n 8u 0 10n
meas tran icp_ref_a avg i(vmicp) from=3.4u to=3.9u
meas tran i_ring_a avg i(vmring) from=3.4u to=3.9u
meas tran i_div_a avg i(vmdiv) from=3.4u to=3.9u
meas tran i_buf_a avg i(vmbuf) from=3.4u to=3.9u
meas tran vmid_v avg v(vpre) from=3.4u to=3.9u
meas tran vlo_v avg v(vpre) from=5.4u to=5.9u
meas tran vhi_v avg v(vpre) from=7.4u to=7.9u
meas tran idd_a avg i(vdd) from=3.4u to=3.9u
meas tran icc_a avg i(vcc) from=3.4u to=3.9u
meas tran off_icp_a avg i(vmicp) from=0.8u to=0.95u
meas tran off_ring_a avg i(vmring) from=0.8u to=0.95u
meas tran off_div_a avg i(vmdiv) from=0.8u to=0.95u
meas tran off_buf_a avg i(vmbuf) from=0.8u to=0.95u
meas tran ring_fin avg i(vmring) from=3.8u to=3.9u
let ring_thr = 0.98*ring_fin
meas tran t_up when i(vmring)=ring_thr rise=1
.endc
.end
"""


def run(c):
    d = coedra.rundir(BENCH, c)
    log = coedra.ngspice(deck(c), d, "bias")
    m = lambda n: coedra.meas(log, n)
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


if __name__ == "__main__":
    coedra.main(BENCH, run)
