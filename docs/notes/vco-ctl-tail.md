# vco_ctl: tail current half its design value

What failed: the first vco_ctl gave a tune current of only 5..63 uA over vctrl = 0..vdd at tt
(tail about 65 uA instead of 120 uA), so the ring's main tails and Kv came out low.

Cause: the bias diode MB and the tail MT were 2u/2u thick-oxide pmos. At 20 uA such a device needs
about 1.55 V of gate-source voltage, which left only 0.95 V across the 75 kohm bias resistor
(13 uA, not 20 uA).

Fix: MB and MT 10u/2u (gate-source near 1.15 V), bias resistor 70 kohm. Measured by a DC sweep into
the ring's tune diode at tt: 12.1, 24.6, 52.6, 66.8, 92.9 uA at vctrl = 0, 0.2, 0.6, 0.8, 1.2 V;
at vctrl = 0.6 V, 45.9 uA at -40 C and 61.7 uA at 105 C (the tail's rise when hot offsets most of the
ring's slow-down).
