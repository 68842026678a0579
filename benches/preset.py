#!/usr/bin/env python3
"""preset bench (DR-6) and the dlf's own checks, at one corner.

Deck 1, preset: bias_gen and dlf from 0 V, en and preset high together, pump phases idle.
  preset_err_mv    worst |v - vdd/2| of vctrl, vs and Cc's node 1 us after en
  preset_settle_ns en to the last node entering and staying within 5 mV of vdd/2
  vmid_v           vctrl at 1 us
  step_settle_ns   vsel 01 -> 10 (vlo -> vhi, preset still on): step to the last node within 5 mV of its final
  step_v           the step's size on Cc's node
Deck 2, dlf alone with ideal phases at 125 MHz (pt 0.5-2.0 ns, p1 2.2-4.2 ns, p2 4.4-6.4 ns of each
  cycle) and an ideal vpre at vdd/2, preset released at 60 ns:
  dstep_mv         the step on vctrl after pt from a 75 uA x 100 ps packet onto vs (against a twin
                   without the packet); dstep_ratio is that over Q/(Cs+Ch) = 1.25 mV
  ripple_mv        vctrl peak-to-peak over one cycle in steady state (switch injection and feed-through)
  fund_uv          the reference-frequency component of that ripple, amplitude (what makes the spur)
  vctrl_offset_mv  vctrl's mean over that cycle less vdd/2 (charge left by the switches)
Deck 3, dlf alone, no pulses, preset released at 100 ns:
  leak_na          Ch x drift of vctrl over 1 us, no pulses, nodes at 0.8 and 0.2 vdd with vpre at vdd/2
                   (the worse); leak_vs_na and leak_cc_na the same for Cs and Cc
"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import coedra

BENCH = "preset"
CS, CH, CC = 3e-12, 3e-12, 96e-12
QPKT = 75e-6 * 100e-12


def deck_preset(c):
    return f"""* preset bench at {c.tag}
{c.header_text}
{coedra.cells(["bias_gen", "dlf"])}
.param vd={c.vdd} vc={c.vcc}
vdd vdd 0 {{vd}}
vcc vcc 0 {{vc}}
ven en 0 pwl(0 0 10n 0 10.1n {{vd}})
vpr preset 0 {{vd}}
* vsel 00 to 1.5 us, 01 to 3 us, 10 after
vs1 vsel1 0 pwl(0 0 3.01u 0 3.02u {{vd}})
vs0 vsel0 0 pwl(0 0 1.5u 0 1.51u {{vd}} 3.01u {{vd}} 3.02u 0)
vpt pt 0 0
vp1 p1 0 0
vp2 p2 0 0
xb en vsel1 vsel0 icp_ref i_ring i_div i_buf vpre vdd vcc 0 bias_gen
xf vs vctrl pt p1 p2 preset vpre vdd 0 dlf
* the blocks' bias loads: an nmos diode and npn diodes
xmd icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xq1 i_ring i_ring 0 0 npn13G2 Nx=1
xq2 i_div i_div 0 0 npn13G2 Nx=1
xq3 i_buf i_buf 0 0 npn13G2 Nx=1
.options method=trap reltol=1e-4 abstol=1e-13
.control
tran 1n 4.5u 0 5n
let hv = {c.vdd / 2}
let ev = abs(v(vctrl)-hv)
let es = abs(v(vs)-hv)
let ec = abs(v(xf.cc)-hv)
let ef = abs(v(xf.cf)-hv)
meas tran err_vctrl find ev at=1.01u
meas tran err_vs find es at=1.01u
meas tran err_cc find ec at=1.01u
meas tran err_cf find ef at=1.01u
meas tran vmid_at1u find v(vctrl) at=1.01u
meas tran ts_vctrl when ev=5m fall=last from=10n to=1.49u
meas tran ts_vs when es=5m fall=last from=10n to=1.49u
meas tran ts_cc when ec=5m fall=last from=10n to=1.49u
meas tran vhi_fin find v(xf.cc) at=4.49u
meas tran vlo_fin find v(xf.cc) at=3.0u
let sv = abs(v(vctrl)-vhi_fin)
let ss = abs(v(vs)-vhi_fin)
let sc = abs(v(xf.cc)-vhi_fin)
meas tran tt_vctrl when sv=5m fall=last from=3.02u to=4.49u
meas tran tt_vs when ss=5m fall=last from=3.02u to=4.49u
meas tran tt_cc when sc=5m fall=last from=3.02u to=4.49u
.endc
.end
"""


def phase(t_on, t_off, v, period=8e-9, tr=50e-12):
    """Source text of a pulse train: high from t_on to t_off of each cycle."""
    return f"pulse(0 {v} {t_on} {tr} {tr} {t_off - t_on - tr} {period})"


def deck_dlf(c):
    vd = c.vdd
    hv = vd / 2
    return f"""* dlf check at {c.tag}: step and ripple
{c.header_text}
{coedra.cells(["dlf"])}
vdd vdd 0 {vd}
vpt pt 0 {phase(0.5e-9, 2.0e-9, vd)}
vp1 p1 0 {phase(2.2e-9, 4.2e-9, vd)}
vp2 p2 0 {phase(4.4e-9, 6.4e-9, vd)}
vpr preset 0 pwl(0 {vd} 60n {vd} 60.05n 0)
vmid vmid 0 {hv}
* x1 gets a 75 uA x 100 ps packet onto vs at 200.1 ns (before pt); x2 is its twin
x1 vs1 vc1 pt p1 p2 preset vmid vdd 0 dlf
x2 vs2 vc2 pt p1 p2 preset vmid vdd 0 dlf
ipk 0 vs1 pwl(0 0 200.1n 0 200.11n 75u 200.19n 75u 200.2n 0)
.options method=trap reltol=1e-4 abstol=1e-14 vntol=1e-7
.control
tran 5p 204n 0 20p
let d = v(vc1)-v(vc2)
meas tran dstep find d at=202.15n
meas tran dpre find d at=200.05n
meas tran rip_max max v(vc2) from=192n to=200n
meas tran rip_min min v(vc2) from=192n to=200n
meas tran vc2_mean avg v(vc2) from=192n to=200n
let fc = v(vc2)*cos(2*pi*125e6*time)
let fs = v(vc2)*sin(2*pi*125e6*time)
meas tran fci integ fc from=192n to=200n
meas tran fsi integ fs from=192n to=200n
.endc
.end
"""


def deck_leak(c):
    vd = c.vdd
    hv = vd / 2
    return f"""* dlf check at {c.tag}: leakage with no pulses
{c.header_text}
{coedra.cells(["dlf"])}
vdd vdd 0 {vd}
vzero z 0 0
vpr preset 0 pwl(0 {vd} 100n {vd} 100.05n 0)
* preset puts the nodes at 0.8 or 0.2 vdd, then vpre goes to vdd/2 (the worst case for the preset switches)
vph vph 0 pwl(0 {0.8 * vd} 120n {0.8 * vd} 130n {hv})
vpl vpl 0 pwl(0 {0.2 * vd} 120n {0.2 * vd} 130n {hv})
x3 vs3 vc3 z z z preset vph vdd 0 dlf
x4 vs4 vc4 z z z preset vpl vdd 0 dlf
.options method=trap reltol=1e-4 abstol=1e-15 vntol=1e-7
.control
tran 1n 1.35u 0 5n
meas tran a3 find v(vc3) at=0.3u
meas tran b3 find v(vc3) at=1.3u
meas tran a4 find v(vc4) at=0.3u
meas tran b4 find v(vc4) at=1.3u
meas tran as3 find v(vs3) at=0.3u
meas tran bs3 find v(vs3) at=1.3u
meas tran as4 find v(vs4) at=0.3u
meas tran bs4 find v(vs4) at=1.3u
meas tran ac3 find v(x3.cc) at=0.3u
meas tran bc3 find v(x3.cc) at=1.3u
meas tran ac4 find v(x4.cc) at=0.3u
meas tran bc4 find v(x4.cc) at=1.3u
.endc
.end
"""


def run(c):
    d = coedra.rundir(BENCH, c)
    log = coedra.ngspice(deck_preset(c), d, "preset")
    m = lambda n: coedra.meas(log, n)
    err = max(m(f"err_{n}") for n in ["vctrl", "vs", "cc", "cf"])
    coedra.figure("preset_err_mv", err * 1e3)
    coedra.figure("preset_settle_ns", (max(m(f"ts_{n}") for n in ["vctrl", "vs", "cc"]) - 10e-9) * 1e9)
    coedra.figure("vmid_v", m("vmid_at1u"))
    coedra.figure("step_settle_ns", (max(m(f"tt_{n}") for n in ["vctrl", "vs", "cc"]) - 3.01e-6) * 1e9)
    coedra.figure("step_v", m("vhi_fin") - m("vlo_fin"))

    log = coedra.ngspice(deck_dlf(c), d, "dlf")
    m = lambda n: coedra.meas(log, n)
    step = m("dstep") - m("dpre")
    coedra.figure("dstep_mv", step * 1e3)
    coedra.figure("dstep_ratio", step / (QPKT / (CS + CH)))
    coedra.figure("ripple_mv", (m("rip_max") - m("rip_min")) * 1e3)
    coedra.figure("fund_uv", 2 / 8e-9 * (m("fci") ** 2 + m("fsi") ** 2) ** 0.5 * 1e6)
    coedra.figure("vctrl_offset_mv", (m("vc2_mean") - c.vdd / 2) * 1e3)

    log = coedra.ngspice(deck_leak(c), d, "leak")
    m = lambda n: coedra.meas(log, n)
    leak = lambda a, b, cap: abs(m(b) - m(a)) * cap / 1e-6
    coedra.figure("leak_na", max(leak("a3", "b3", CH), leak("a4", "b4", CH)) * 1e9)
    coedra.figure("leak_vs_na", max(leak("as3", "bs3", CS), leak("as4", "bs4", CS)) * 1e9)
    coedra.figure("leak_cc_na", max(leak("ac3", "bc3", CC), leak("ac4", "bc4", CC)) * 1e9)


if __name__ == "__main__":
    coedra.main(BENCH, run)
