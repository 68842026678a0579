Second review of the plan: cases that held
==========================================

Cases raised by a second reading of the plan and the specification (no simulation was part of
that reading). Each was checked here by the shortest run that shows it, or, for a part not built
yet, written into that part's description and kept on the pending list. The project's own
configuration keeps each case as a check.

Case 1: a band chosen at one temperature must hold lock at the other
--------------------------------------------------------------------

The band search runs once, at enable, and the band rows judge each temperature end with whichever
band is nearest there. A ring that slows with temperature can pass every band row and still lose
lock when the part warms after a search made cold: the searched band may sit several percent off
the rate at mid control, and the drift over -40..105 C adds to that, so the control voltage the
loop needs can leave its range. The rule: drift over temperature plus the search's residue must
fit inside one band's 0.2..0.8 vdd span.

Check: the tuning bench chooses the band by the search rule (the band whose frequency at vdd/2 is
nearest the rate) at its temperature, then simulates that same band at the other temperature end
and prints the control voltage it needs there (tuning figures ``drift_vc_*_pct``); the project's
own check requires 20..80 %.

Case 2: a restart must not count bands before the preset buffer has settled
---------------------------------------------------------------------------

A restart after loss of reference goes straight to the band search, whose settling is 8 reference
cycles. If the control node has leaked to 0 V meanwhile, a preset buffer that needs about 1 us to
charge the 104 pF filter leaves the first counts at a control voltage far below vmid; a fast band
can then read the target count and be kept, and the loop locks near 16 % of vdd, outside the
planned 20..80 %. The lock-time row starts from enable and never sees this. Kv calibration's
0.4 V step has the same exposure.

Rule (written into the logic's plan, which is not built yet): every restart passes through a
preset wait as long as the buffer's specified settling time, and each change of vsel is followed
by the same wait, unless the buffer is specified and shown to settle a 0.4 V step within the
calibration's allowance. The preset bench prints the buffer's settling from 0 V and for a vlo to
vhi step at each corner; the sequencer's case stays on the pending list until the logic exists.
