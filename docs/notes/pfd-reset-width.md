# pfd: reset pulse 470 ps at ss_hot

What failed: the detector's up and dn pulses in lock were 241 ps wide at ff_cold, 332 ps at tt and
470 ps at ss_hot, against at most 300 ps at ss_hot and at least 150 ps at every corner (the design
review's R-14).

Cause: the reset ran through seven stages (nand2, the two stages of and2, the flip-flop's reset
inverter, its weak 0.5u pull-down on y, then qb and q). Gate delays spread about 1.95x from
ff_cold to ss_hot, so no length of that chain fits a 150 to 300 ps window with margin.

Fix: one a21oi_2 makes rb from qu, qd and en, and rb now pulls qb up directly through a 3u pmos
in each flip-flop, with a 1u nmos in series with the qb pull-down to cut the fight, so q falls
three stages after it rose. Part of the pulse comes from a 1.7 kohm rppd between the a21oi and
rb, which moves only about 1.25x over the corners. In the flip-flop the y pull-down grew to 1u so
that y is low before rb rises again, and the output inverter to 2u/4u. A hand deck of the
detector alone with equal input edges and 30 fF on each output gave 289 ps at ss_hot, 213 ps at
tt and 162 ps at ff_cold, with up and dn within 1 ps. The widths with div from the real divm are
in the note on div's edge.
