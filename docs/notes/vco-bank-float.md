# vco_ring: bank switches that never turned on

What failed: with the bank switch between the two bottom plates and nothing else on those nodes,
setting a bit changed nothing: the bottom plates sat at 0.95..1.26 V and the switch had no gate
drive.

Cause: the plates have no DC path but junction leakage and the thin-oxide gate current; with the
gate at 1.2 V the gate current wins and lifts both plates towards the gate.

Fix: a minimum nmos (0.15/0.13 um) from each bottom plate to vss, driven by the same gate: it holds
the plates at 0 V when the bit is on and adds about 0.1 fF when off. Largest voltage across any two terminals of a thin-oxide device in
the ring, by transient: 1.269 V (ff_cold, -40 C, band 0, vctrl = vdd: gate 1.26 V, plate -9 mV);
bottom plates of off bits swing -0.12..0.13 V (ff_cold, band 31).

Open point: with a bit off at power-up the plates follow the outputs up through the capacitor
(about 2.3 V) and leak down only slowly. The band register should hold band 0 (all bits on, plates
held at 0 V) until vcc is up, a rule for the logic.
