# dlf_phase: the first phases ran past the 8 ns cycle at ss_hot

What failed: the first cut (a 300 ps guard RC, then pt, p1, p2 from rppd/cmim delays sized by
hand to 1.4, 1.9 and 1.9 ns) gave pt 2.16 ns and p1 2.5 ns at tt, with p2 still high at the end of
the run. A second cut with shorter R (pt 1.24, p1 1.55, p2 1.62 ns at tt) still ended p2 8.01 ns
after ref at ss_hot, at the next cycle's edge.

Causes: (1) each RC delay is RC ln 2 plus four gate delays, the charging pmos in series with R
and the rppd's own capacitance: about 0.45 ns more than the hand figure at tt; (2) the delays move
about +30 % at ss_hot and -23 % at ff_cold (rppd and cmim +/-10 % each, the rest from the gates);
(3) the fixed path before pt (NOR, start flip-flop, guard delay, output gate) was 0.67 ns at tt.
By hand estimate (not simulated), a ripple reset of the chain (each tap clearing the next) would
have taken about 1.3 ns at ss_hot after p2 and missed the next cycle's start.

Fix: the guard RC is gone (NOR, flip-flop and output gate give 376 ps from the detector's reset to
pt at tt, 271 ps at ff_cold); R lengths cut to 13, 20 and 19 um (pt 1.11 ns, p1 and p2 1.45 ns at
tt) and 5 um for the gaps; every tap's RC node has a clear transistor driven by not-q, so the chain
empties at once after p2, and the three outputs are gated by q so that no phase glitches while it
empties. Now p2 ends 5.45 ns after ref at tt and 7.25 ns at ss_hot (lock); with div 1 ns late at
ss_hot it ends at 8.24 ns, before the next up pulse rises (8.26 ns). The phases are therefore
shorter than the first plan's 1.5/2/2 ns at tt: at ff_cold pt is 0.85 ns and p1, p2 1.12 ns.
