#!/usr/bin/env python3
"""dlf_phase_x delays from the transistor cell's measured edges (DR-9).

Reads the phases.csv that benches/dlf_phase.py writes (every edge of up, dn, pt, p1, p2 in ns from
ref's rising edge, one row a cycle and div offset) and prints the .param line of model/params.spice
that reproduces the mean edges of the zero-offset rows:
  pt rises  tff + ts + 2 tg + 1 ps after the later of up and dn falls (flip-flop, NOR and AND
            gates, input bridge), then each later edge one delay of the chain after the one before.
Usage: python3 model/fit_phases.py build/run/dlf_phase/tt_t27/phases.csv
"""
import csv
import sys

TFF, TG, TBRIDGE = 150e-12, 20e-12, 1e-12      # as in params.spice and dlf_phase_x.spice


def fit(path):
    rows = [r for r in csv.DictReader(open(path)) if float(r["div_offset_ps"]) == 0]
    if not rows:
        raise SystemExit(f"{path}: no zero-offset rows")

    def mean(col):
        return sum(float(r[col]) for r in rows) / len(rows) * 1e-9

    reset_end = sum(max(float(r["up_fall_ns"]), float(r["dn_fall_ns"])) for r in rows) / len(rows) * 1e-9
    return {
        "ph_ts": mean("pt_rise_ns") - reset_end - (TFF + 2 * TG + TBRIDGE),
        "ph_tpt": mean("pt_fall_ns") - mean("pt_rise_ns"),
        "ph_tgap1": mean("p1_rise_ns") - mean("pt_fall_ns"),
        "ph_tp1": mean("p1_fall_ns") - mean("p1_rise_ns"),
        "ph_tgap2": mean("p2_rise_ns") - mean("p1_fall_ns"),
        "ph_tp2": mean("p2_fall_ns") - mean("p2_rise_ns"),
    }, reset_end


if __name__ == "__main__":
    p, reset_end = fit(sys.argv[1])
    print(f"* reset end (later of up, dn falling) {reset_end * 1e12:.0f} ps after ref")
    print(".param " + " ".join(f"{k}={v * 1e12:.0f}p" for k, v in p.items()))
