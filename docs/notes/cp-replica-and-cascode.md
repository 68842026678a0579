# cp: up/dn matching over vs, and the pump current's drift with vs

What failed, in the order met on the first cut (tt unless stated):

1. **Sink current drifts 40% with vs.** This kit's thin-oxide devices have strong drain-induced
   barrier lowering: an nmos of 4u/0.26u at 19 uA gives 15.4 uA at Vds = 0.2 V and 26.5 uA at 0.9 V
   (L = 1u still 18 to 26 uA). An uncascoded sink made Icp run 77 to 109 uA over vs = 0.2..0.8 vdd,
   and the trim legs' mirrors (drains at the pmos diode, about 0.7 V, against 0.37 V at the
   diode) put 65% on code 0. Fix: low-voltage cascodes (gate vcn, about 0.66 V) on the icp_ref diode,
   every trim leg, the sink diode, the main sink and the replica sink, so each mirror's Vds equals
   its diode's. Icp now 71..77 uA over 0.2..0.8 vdd at code 16 (tt).
2. **Up/dn mismatch 4.4% at 0.8 vdd.** The pmos source has only vdd - vs = 0.24 V there; the
   transmission gates of 0.6u pmos dropped 110 mV, leaving the source in triode. Fix: the pmos
   source's gate comes from a replica (1/4 scale, same cascode and always-on gates) whose mid node an
   amplifier servoes to vs, so Iup = Idn at every vs even in triode; the gates' pmos halves widened
   to 1.5u.
3. **Servo amp could not reach vbpr at vs = 0.2 vdd.** A pair of 5-transistor OTAs in parallel
   (nmos and pmos inputs) has its output tied to the active pair's tail: at an input of 0.24 V the
   pmos half's output tops out near 0.7 V, below the 0.72 V that vbpr needed; vrep sat 31 mV above
   vs. Fix: a symmetrical complementary OTA (both pairs folded by mirrors to one output pair), whose
   output swings rail to rail whatever the input.
4. **150 ps pulse pair left 2..3.6 fC (30..45 ps) at the ends of the range.** Charge sharing: each
   switch-over moves np and nn by (vdum - vs), and the dummy-node buffer (parallel 5T OTAs) sat
   12..26 mV off vs, on 80 fF at np. Fix: the buffer is the symmetrical OTA too (mirrors 2u long),
   and the source went from 16u to 6u a unit (its drain capacitance). Left: about 0.9..1.05 fC
   (11..14 ps) at 0.2 and 0.8 vdd, 0.03..0.2 fC at 0.5 vdd. The buffer still shows an offset that
   runs from +9 mV at 0.2 vdd to -7 mV at 0.8 vdd. A two-stage buffer would be the next step.
   The buffer was later rebuilt with cascoded 1:6 outputs for the pump's whole current (notes: cp
   dummy-node buffer).
5. **Node names that differ only in case.** SPICE folds case: a leg named nB was the same node
   as nb, which shorted the base leg's mirror to the pmos diode. Now every node name is distinct
   in lower case.
