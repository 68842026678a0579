# step: no operating point with the supplies on, from the filter phases

What failed: to skip the bias start-up (111 to 289 ns in the bias bench), the settling run and
the pump and servo run were changed to start from an operating point with the supplies and
enable on. At tt, dynamic gmin stepping, true gmin stepping and source stepping all failed on the
settling run's deck, and ngspice fell back to its transient operating point, which had not ended
after three minutes.

Cause: the filter phases (dlf_phase). Taken one group at a time beside bias_gen, the pump, the
converter with its servo holds, the filter, vco_ctl, ref_rx, the detector and the run gate each
found an operating point in one to two seconds, and dlf_phase alone failed the same way. Its
flip-flop, the delay chain that its output clears and the reset from the chain's end close a
loop through dynamic nodes, which the stepping methods did not solve.

Fix: a .nodeset puts the flip-flop and the chain in their rest state (fx, fqb and clr high, fy,
q and rst low) as the first guess. The whole deck then converged with dynamic gmin stepping in
7 s, and bias_gen started at its working point: icp_ref 10.10 uA at t = 0 and at release in a
300 ns run at tt (the bias bench reads 9.98 uA with its own load). Both decks now fail unless
icp_ref at t = 0 is within 2 % of its later value.
