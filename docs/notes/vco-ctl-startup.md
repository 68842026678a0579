# vco_ctl: a filtered tail still moving at the band search's first count

What failed: with the tail filter in place, the tuning current at the search's first count (1.09 us
after enable, vctrl preset to vmid) was 1.4% short at tt, then 2.4% short at ss_hot once the pair
was widened; the start-up bench also ran for minutes.

Causes, in the order found:

| Symptom | Cause | Fix |
|---|---|---|
| start-up runs of 8 us taking more than 10 minutes | the ring kept oscillating with only its last stage held, and a CML divider with its inputs at rest can run free | each ring stage's outputs tied by 10 ohm, the dividers' and buffer's bias pins loaded by npn diodes like theirs |
| filter gate 20 mV off its diode at ss_hot | about 2 nA leaking into the 10 Mohm node at 105 C, most likely MF's drain junction to its well at vcc, and MF weak at Vsg near 1 V | MF 16u/0.45u with its well on i_ctl: 0.5 mV left at 8 us |
| vref 13 to 19 mV high, then 1.6 us to recover | the tail's turn-on couples through MP2's gate into the slow vref divider | vref's capacitor 38 pF, and for the first microseconds a 20 kohm rppd divider tied to vref |
| vref pulled 26 mV low when the fast divider let go | the two switches of a divider split at vref did not open together | one switch between the fast divider's own midpoint and vref, with no current through it |
| 38% short at tt once the filter became 100 kohm and 32 pF (the note on vco_ctl's doubled tail) | with MF on, gf and i_ctl still settle as the filter's 33 pF over MB's transconductance, about 0.45 us at 20 uA | i_ctl 160 uA into MB of eight 10u/2u pmos, MT three times MB: 0.1 us |
| the final current about 2% above the first count's | the deck's 100 Mohm node shunts leak about 60 nA through RF once MF opens, and gf falls 6 mV over the next 10 us | the start-up deck runs without node shunts, which no device has |

Now the tuning current at the first count is 0.34% short at tt, 0.78% at ss_hot and 0.63% at ff_cold,
and the mean over 5.5 to 6 us differs from that over 7.5 to 8 us by at most 0.15%
(`python3 benches/vco_noise.py --corner CORNER`, figures ictl_settle_err_pct and
ictl_late_err_pct).

The timer: MY (about i_ctl / 160) charges CY, so y passes MF's threshold about 3 us after enable;
an inverter (MIP, MIN) frees vref's fast divider near 4 us; MRY bleeds y while i_ctl is off, and
MRE on bias_gen's enhb empties CY while en is low, so any disable re-arms the fast charge
(vco-timer-reenable.md).
