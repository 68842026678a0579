# cp: random up/dn mismatch above 2 %, set by the sink pair

The pump's up current is the replica sink's (MNR, one unit) mirrored by the source pair (MPR to
MPS), and its dn current is the main sink's (MNS, four units), so the random up/dn mismatch comes
from the two mirror pairs, MNS against MNR and MPS against MPR. The switches, the cascodes and the
servo amplifier's offset add little, and the mirrors ahead of nbn (icp_ref, trim legs, sink diode)
are common to up and dn.

What failed: the cp bench's 30 seeded samples at tt gave a sigma of 2.59 % at commit 4196a03 (the
same draw as the clean-clone tests at da46570), against the 2 % of the design review's R-2. The same
pump gave 1.94 % at commit d35655d. The bench's bias_gen gained devices between the two, and the
kit's mismatch sections draw for every device in turn, so each seed gave the pump a different sample.
A sigma from 30 samples is known to about 13 %, and the two draws put the pump's own sigma at the limit.

Cause: with the kit's mismatch on one group of the pump's devices at a time (mm_ok=0 on every other
device of the deck, 40 seeds at tt), the sink pair alone gives more than the whole pump. Under one seed the sink group's and the
source group's samples come out nearly opposite, so the groups' draws are not independent and
their figures do not add in quadrature.

| Group at 4196a03 (sink pair 8u/1u) | sigma_pct |
| --- | --- |
| whole pump | 1.92 |
| sink pair MNS, MNR | 2.24 |
| source pair MPS, MPR | 0.767 |
| switches and cascodes | 0.219 |
| servo amplifier | 0.0378 |
| the rest of the pump | 0.00259 |

Command: `python3 tools/cp_mismatch_groups.py pump sink source switches_cascodes servo rest --commit
4196a03 --jobs 1` (the tool at commit f6e9e46, the pump's netlist at 4196a03).

The kit's threshold spread falls as the square root of a device's area, and MNR has a quarter of
MNS's, so MNR carries most of the pair's spread.

Fix: the sink pair and the sink diode (MNS, MNR, MND) went from 8u/1u to 16u/2u, four times the area
at the same W/L, so Vdsat and the headroom at vs = 0.2 vdd stay as they were (commit 83f524e). The
source pair and the replica's ratio are unchanged, which keeps the servo's loop as it was.

| Group at 83f524e (sink pair 16u/2u) | sigma_pct |
| --- | --- |
| whole pump | 1.24 |
| sink pair MNS, MNR | 1.14 |
| source pair MPS, MPR | 0.764 |

Command: `python3 tools/cp_mismatch_groups.py pump sink source --jobs 1` at commit f6e9e46, whose
pump is that of 83f524e.

`python3 benches/cp.py --corner C` at 4196a03 (run from an export of that commit) and at 83f524e:

| Figure | tt, 4196a03 | tt, 83f524e | ss_hot, 4196a03 | ss_hot, 83f524e | ff_cold, 4196a03 | ff_cold, 83f524e |
| --- | --- | --- | --- | --- | --- | --- |
| mismatch_sigma_pct | 2.59 | 1.44 | | | | |
| mismatch_mean_pct | -0.303 | -0.193 | | | | |
| icp_up_ua_c16 | 76.00 | 76.72 | 69.40 | 70.40 | 83.62 | 84.26 |
| mismatch_pct | 0.5535 | 0.5541 | 0.9874 | 0.9928 | 0.3924 | 0.3904 |
| icp_over_ifvc | 50.20 | 50.68 | 50.15 | 50.88 | 50.13 | 50.52 |
| servo_pm_deg | 63.6 | 64.3 | 60.8 | 61.0 | 65.4 | 66.3 |
| pair_offset_ps | -12.83 | -11.48 | -17.82 | -14.09 | -0.33 | 1.07 |
| pair_offset_ps_worst | 30.99 | 33.35 | 32.31 | 37.96 | 32.84 | 33.84 |
| time_s | 237.5 | 236.1 | 138.0 | 143.5 | 157.3 | 151.9 |

Icp at code 16 rose by 0.8 to 1.4 %. The pulse pair's worst charge, at vs = 0.2 vdd at every
corner, rose by 0.11 to 0.43 fC (1.0 to 5.6 ps, the most at ss_hot). The sink's drain at nsc is
twice as wide now, a likely cause that was not separated, and no check of the cp bench bounds this
figure. The pair's charge at 0.5 vdd fell at tt and ss_hot and rose by 0.12 fC at ff_cold.

`python3 benches/step.py --corner tt` at 83f524e printed lock_offset_ps 35.06, drift_ps 0.4346,
error_pct 2.861 and icp_ua 85.48 (707 s).
