# pfd: "timestep too small" with a 2 ps maximum step

What failed: a hand deck of ref_rx (50 ohm source, 125 ps ramps), pfd and dlf_phase with
`.tran 2p 20n` stopped at tt and ff_cold with "Timestep too small; time = 1.8e-08 ... trouble with
node vss#branch", at an instant where the reference and div ramps start together.

Cause: not found. It came where two sources' ramps start together, with a 2 ps maximum step (the
operating point of that deck also needed source stepping, with r3_cmc vmax warnings on an rppd of
dlf_phase). The same deck with `.tran 5p` runs.

Fix: the benches use `.tran 10p` (at tt their edges at vdd/2 agree with the same benches at 5p
within 2 ps) and fail if ngspice reports the error, as coedra.ngspice does.

It came back in the pfd bench's balance run at ss_hot (ref 61.7 ps later than in the aligned run,
`tran 1p` with a 10 ps maximum step): "Timestep too small" at 36.2 ns, trouble with the branch of
the source that holds vs. The same deck with `tran 10p` ran through, so every deck of the pfd,
dlf_phase and preset benches now starts with a 10 ps step.

It came back once more in the same balance run at ss_hot, with the 10 ps first step: "timestep too
small" at 36.3 ns, again on the branch of the source that held vs. That source sat straight on the
pump's output, so every switch-over of the pump's steering gates drove its charge into a node whose
only capacitance was the ideal source. Fix: the pfd and mismatch decks hold vs at vdd/2 through
1 kohm on 3 pF, the filter's sampling capacitor, as the node is in lock (a pulse pair moves it by
about 0.3 mV). With it and the present detector the bench runs through at every corner. The source
change was not tried alone on the earlier detector.
