# vco_ring and bias_gen: the supply ramp overstresses thin oxide and one HBT

What failed: with vcc and vdd ramped from 0 in 2 ns and band bits set (bits 4 and 3, band 24, and
all five, band 31), the bottom plates of every off bit follow the top plates up and stay there.
The largest voltage across two terminals of a bank device is then plate to vss on a switch or
pull-down, 2.37 V at tt against the thin oxide's 1.32 V. In the same ramp bias_gen's Q4 has
2.41 V from collector to emitter (npn13G2 limit 1.6 V), and 35 ns after the ramp bias_gen's core
has not started: its mirror gates sit 0.3 V under vcc and the ring has no tail current.

Cause: an off bit's switch and both pull-downs have their gate at 0 V, so its plates have no DC
path and keep the charge the ramp put on them. Q4's collector is the diode-connected pmos gate g2,
pulled to within a threshold of vcc, while its emitter resistor holds its emitter at 0 V until the
core's start-up has run.

| Corner | bank_vmax_v | Device | vce_ramp_max_v | Device |
|---|---|---|---|---|
| tt, 27 C | 2.373 | xring.xms14, plate x1p4 to vss | 2.412 | xbias.xq4 |
| ss_hot, 105 C | 2.260 | xring.xms14, plate x1p4 to vss | 2.291 | xbias.xq4 |
| ff_cold, -40 C | 2.483 | xring.xms14, plate x1p4 to vss | 2.532 | xbias.xq4 |

Fix, pending: a DC path to vss on every bottom plate (about 1 Mohm, far above the plate's
reactance at 3.5 GHz), and a bias_gen start-up that brings its core up within the ramp, or a
collector resistor on Q4. The tuning bench prints both figures at every corner and temperature.
