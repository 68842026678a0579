# bias_gen: vpre buffer offset and headroom

What failed: the first vpre buffer (symmetric OTA, hv pmos pair 8u/1u on vcc, hv nmos load diodes,
x5 output mirrors of L = 0.5..1 um) gave vpre 15 mV above vmid at tt, 28 mV above vlo and 8 mV below
vhi. Making the hv nmos loads long (2u/4u) then stopped the output at 0.5 V: vlo could not be reached.

Cause: the hv pmos pair ran at a Vov of about 0.26 V (low gm/I), so the mirrors' channel-length
ratio errors (output Vds swinging 0.2 V either side of the diodes') showed almost undivided at the
input; the hv nmos diodes of W/L 0.5 had a Vgs near 1 V and left no headroom to the x5 pull-down.

Fix: thin nmos diodes and mirrors (the diode holds na and nb under 0.7 V, so thin oxide is safe),
W/L 9 at L = 2 um; pair 120u/1u in weak inversion; vdd pmos mirror 32u/2u and 160u/2u. Offset now
+2.5 mV at vmid (tt), worst 3.8 mV (ff_cold); vhi - vlo = 0.399 V at tt (Roff set for it), 0.413 V
at ss_hot and 0.378 V at ff_cold (I0 follows the current reference, not exactly 1/Roff).
Still open: unloaded (preset off, only the 10 pF local cap) a 0.4 V vsel step overshoots by 0.12 V
(tt, hand deck); loaded with the dlf's 104 pF it settles in 0.42 us (preset bench).
