"""The whole transistor loop (pll_core) in one ngspice run of benches/loop.sp, for power and cycles."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coedra  # noqa: E402
import lockmeas  # noqa: E402

DECK = coedra.ROOT / "benches" / "loop.sp"
LEAVES = ["ref_rx", "tspc_dff", "pfd_drv", "tspc_div23", "cp", "dlf_phase", "dlf", "fvc", "vco_ctl",
          "vco_ring", "cml_div2", "cml2cmos", "bias_gen", "outbuf"]
LEVELS = ["pfd", "divm", "pll_core"]
STDCELLS = coedra.STDCELLS
FREF = lockmeas.FREF
TREF = lockmeas.TREF
M = 7
N = 4 * M
# 15 ps (architecture, section 7); LOOP_MAXSTEP sets another for the recorded comparison
MAXSTEP = os.environ.get("LOOP_MAXSTEP", "15p")
# Gear, since trap stopped on "timestep too small" at every corner, self-heating on or off
# (notes: loop timestep). A run still stopped so is run once more at this step; the deck finds its
# own start again, so the ring's step error is taken up.
METHOD = "gear"
MAXSTEP_FALLBACK = "12p" if MAXSTEP == "15p" else None

# Start guess per corner: the band for 3.5 GHz at the corner's own temperature, the control voltage
# and the FVC servo's vo, vsrv and vr's offset from vs, all this deck's own held values in the cycles
# runs with the pump at the trim rule's code (21, 22 and 19) at commit c929af0 (ff_cold's from its
# fourth window). Freed at a good guess, the servo's vo still dips by about 7 mV and takes three
# more windows to come within 0.5 mV; a guess 40 mV off takes five. The deck settles the servo and
# corrects the voltage itself; a good guess only saves windows.
START = {
    "tt": {"band": 23, "vctrl": 0.7437, "vo": 0.5114, "vsrv": 0.4303, "vr_off": 0.0014},
    "ss_hot": {"band": 26, "vctrl": 0.6067, "vo": 0.4984, "vsrv": 0.4400, "vr_off": 0.0012},
    "ff_cold": {"band": 20, "vctrl": 0.7096, "vo": 0.4737, "vsrv": 0.4254, "vr_off": 0.0016},
}
# bias_gen's two cores at their working point, from this deck's operating point at each corner
NODESET = {
    "tt": {"b1": 0.7360, "e2": 0.05559, "g1": 1.1391, "s1": 2.4787,
           "g2": 1.2543, "x2": 1.4528, "y2": 0.7263, "s2": 2.4744},
    "ss_hot": {"b1": 0.6568, "e2": 0.07073, "g1": 0.8742, "s1": 2.3564,
               "g2": 1.1518, "x2": 1.2636, "y2": 0.6317, "s2": 2.3478},
    "ff_cold": {"b1": 0.8035, "e2": 0.04278, "g1": 1.3934, "s1": 2.5990,
                "g2": 1.3902, "x2": 1.6069, "y2": 0.8033, "s2": 2.5992},
}
# The transient starts from the operating point with en high, the bias at its working point. The
# ring is kicked every 5 ns until KICK_END, and the first search window opens at T_START.
KICK_END = 20e-9
T_START = 30e-9

# Search: a window of NMEAS divided edges, TSETTLE after each change of the held voltage
NMEAS = 4
TSETTLE = 5e-9
DRIFT_MAX = 2e-12      # held drift, s a reference cycle
TRIES_MAX = 14
DVO_MAX = 0.5e-3       # servo output's move between windows, V, before it is held
KV_GUESS = 0.25        # the tuning bench's gain at 3.5 GHz (fraction of fvco a volt), first step only

SAVES = ["v(src)", "v(ref_in)", "v(ref)", "v(div)", "v(up)", "v(dn)", "v(xcore.vctrl)", "v(xcore.vs)",
         "v(xcore.pt)", "v(xcore.p1)", "v(xcore.p2)", "v(xcore.xfvc.vo)", "v(xcore.xfvc.vr)",
         "v(xcore.xfvc.vsrv)", "i(vdd)", "i(vcc)"]
RING = ["v(xcore.outp)", "v(xcore.outn)"]
CLK = ["v(clk_p)", "v(clk_n)"]


def bias_nodeset(corner, inst):
    """.nodeset lines of bias_gen's core nodes at CORNER, bias_gen being instance INST."""
    return "\n".join(f".nodeset v({inst}.{n})={v:g}" for n, v in NODESET[corner.name].items())


def deck(corner, mode, phases, trim, t_first=0.0, t_last=0.0, t_chunk=25e-9, drift_stop_ps=0.0,
         ref_step=0.0, saves=SAVES, maxstep=MAXSTEP):
    """Text of benches/loop.sp for CORNER with the pump at code TRIM. MODE "power" settles after one
    release in chunks of T_CHUNK from T_FIRST to the bound T_LAST, and stops early once the
    offset's drift is at most DRIFT_STOP_PS at two checks in a row; MODE "cycles" runs ten
    reference cycles after each release, and with REF_STEP (s) steps the reference by it and runs
    ten more. PHASES: the offset (div minus ref, s) at each release."""
    start = START[corner.name]
    lvl = lambda b: f"{corner.vdd if b else 0:g}"  # noqa: E731
    pins = {}
    for name, value, n in (("band", start["band"], 5), ("trim", trim, 5), ("m", M - 4, 2)):
        for k, b in enumerate(coedra.bits(value, n)):
            pins[f"{name}{n - 1 - k}"] = lvl(b)
    kicks = " ".join(f"{t}n 0 {t}.05n 100u {t}.15n 100u {t}.2n 0"
                     for t in range(1, int(KICK_END * 1e9), 5))
    # every bound of the run, for tran's stop time (the control script stops well before)
    t_max = T_START + (TRIES_MAX + 1) * len(phases) * (TSETTLE + (NMEAS + 2) * TREF) + \
        len(phases) * (8 * TREF + max(t_last + t_chunk, 24 * TREF)) + 100e-9
    fill = dict(
        tag=corner.tag, header=corner.header_text, cells=coedra.cells(LEAVES), stdcells=STDCELLS,
        levels=coedra.levels(LEVELS), vdd=f"{corner.vdd:g}", vcc=f"{corner.vcc:g}", m=M,
        band=start["band"], trim=trim, td_ref="10n", ref_step=f"{ref_step:.6g}",
        vhold=f"{start['vctrl']:.5f}",
        kick=kicks, kick_end_ns=f"{KICK_END * 1e9:g}", saves=" ".join(saves),
        mode={"power": 1, "cycles": 2}[mode], nruns=len(phases),
        phase_select="\n".join(f"  if irun = {k + 1}\n    let phase = {p:.6g}\n  end"
                               for k, p in enumerate(phases)),
        nmeas=NMEAS, tsettle=f"{TSETTLE:.6g}",
        drift_max=f"{DRIFT_MAX:.6g}", tries_max=TRIES_MAX, dvo_max=f"{DVO_MAX:.6g}",
        kv_guess=KV_GUESS, t_start=f"{T_START:.6g}",
        vo_guess=f"{start['vo']:.5f}", vsrv_guess=f"{start['vsrv']:.5f}",
        vr_guess=f"{start['vctrl'] + start['vr_off']:.5f}", vr_off_guess=f"{start['vr_off']:.6g}",
        nodeset=bias_nodeset(corner, "xcore.xbias"),
        tstep="10p", method=METHOD,
        t_max=f"{t_max:.6g}",
        maxstep=maxstep, t_first=f"{t_first:.6g}", t_last=f"{t_last:.6g}", t_chunk=f"{t_chunk:.6g}",
        drift_stop_ps=f"{drift_stop_ps:g}", **pins)
    return DECK.read_text().format(**fill)


_REC = re.compile(r"^(loop_\w+)\s+(.*)$", re.M)


def records(log, tag):
    """Every echo line of the control script tagged TAG, as dicts of its key-value pairs."""
    out = []
    for m in _REC.finditer(log):
        if m.group(1) != tag:
            continue
        words = m.group(2).split()
        rec = {}
        for key, value in zip(words[0::2], words[1::2]):
            try:
                rec[key] = float(value)
            except ValueError:
                raise coedra.BenchError(f"unreadable {tag} line: {m.group(0)}")
        out.append(rec)
    return out


class Run:
    """One run of the loop deck: its log, its records and its waveforms by name."""

    def __init__(self, corner, folder, log, saves):
        self.corner = corner
        self.folder = folder
        self.log = log
        failed = re.search(r"^loop_failed\s*=\s*(\d+)\s*\n(.*)$", log, re.M)
        if failed:
            raise coedra.BenchError(f"loop deck: {failed.group(2).strip()}")
        self.search = records(log, "loop_search")
        self.held = records(log, "loop_held")
        self.aligned = records(log, "loop_aligned")
        self.release = records(log, "loop_release")
        self.servo = records(log, "loop_servo_held")
        self.servo_free = records(log, "loop_servo_free")
        self.bound = records(log, "loop_bound")
        self.steps = records(log, "loop_step")
        if not self.held or len(self.held) != len(self.aligned) or len(self.held) != len(self.release):
            raise coedra.BenchError("loop deck: a run ended before its release")
        for rel in self.release:
            if rel["phase_max"] > corner.vdd / 2:
                raise coedra.BenchError("a filter phase was high in the held cycle before the release")
        self.t_stop = coedra.meas(log, "loop_stop")
        data = coedra.read_wrdata(folder / "loop.dat")
        if data.shape[1] != len(saves) + 1:
            raise coedra.BenchError(f"loop.dat has {data.shape[1]} columns, expected {len(saves) + 1}")
        self.t = data[:, 0]
        coedra.reached(self.t, self.t_stop, "loop deck")
        self.v = {name: data[:, k + 1] for k, name in enumerate(saves)}
        half = corner.vdd / 2
        self.ref_edges = lockmeas.rising_edges(self.t, self.v["v(ref)"], half)
        self.div_edges = lockmeas.rising_edges(self.t, self.v["v(div)"], half)

    def offsets(self, t0, t1):
        """(divided edge times, offsets div minus ref) in [t0, t1)."""
        return lockmeas.window_offsets(self.ref_edges, self.div_edges, t0, t1)

    def print_start(self, suffix=""):
        """The search's and the alignment's figures of each release."""
        for k, (held, aligned) in enumerate(zip(self.held, self.aligned)):
            sfx = suffix if len(self.held) == 1 else f"_run{k + 1}"
            coedra.figure(f"held_vctrl_v{sfx}", held["vhold"], "{:.5f}")
            coedra.figure("held_drift_ps", held["drift_ps"], "{:.3f}")
            coedra.figure(f"search_windows{sfx}", held["tries"], "{:.0f}")
            coedra.figure(f"aligned_offset_ps{sfx}", aligned["offset_ps"], "{:.2f}")
        coedra.figure(f"rx_delay_ps{suffix}", self.aligned[0]["rx_ps"], "{:.1f}")
        if self.servo_free:
            coedra.figure(f"servo_free_ns{suffix}", self.servo_free[0]["at"] * 1e9, "{:.1f}")
        if self.servo:
            coedra.figure(f"servo_held_ns{suffix}", self.servo[0]["at"] * 1e9, "{:.1f}")


def run(corner, bench, mode, phases, trim, ring=False, clk=False, sub=None, **kw):
    """Run the loop deck for BENCH, the pump at code TRIM, in its run folder (or its subfolder
    SUB); return the Run."""
    saves = SAVES + (RING if ring else []) + (CLK if clk else [])
    folder = coedra.rundir(bench, corner, sub)
    try:
        log = coedra.ngspice_paused(deck(corner, mode, phases, trim, saves=saves, **kw), folder,
                                     "loop", timeout_s=4 * 3600)
    except coedra.BenchError as e:
        if MAXSTEP_FALLBACK is None or "timestep too small" not in str(e).lower():
            raise
        print(f"{bench}: timestep too small at {MAXSTEP}, run again at {MAXSTEP_FALLBACK}", file=sys.stderr)
        coedra.figure("fallback_maxstep_ps", float(MAXSTEP_FALLBACK[:-1]), "{:g}")
        log = coedra.ngspice_paused(deck(corner, mode, phases, trim, saves=saves,
                                         maxstep=MAXSTEP_FALLBACK, **kw), folder, "loop",
                                    timeout_s=4 * 3600)
    return Run(corner, folder, log, saves)
