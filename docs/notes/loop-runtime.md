# loop: the whole transistor loop ran at 4.7 s of CPU per ns of simulated time

What failed: the first whole-loop deck (about 700 MOS, mostly the kit's PSP model, and 70 HBTs)
took 85 s for 20 ns and 274 s for 60 ns at tt with a 5 ps maximum step: a 1.2 us loop run would
have taken about 95 minutes, past the architecture's core-minute budget for the step and power
benches and past CI's time.

Cause: one global time step for the whole loop. With 5 ps steps every one of the 700 MOS of the
slow blocks (bias_gen, cp, fvc, dlf, dlf_phase) is evaluated 200 times a ns, whether its node moves
or not; the ring needs the fine step, the rest does not.

Fix: a 15 ps maximum step (about 19 steps a 3.5 GHz cycle; the trapezoidal rule's own error control
shortens it where the waveforms move): 37 s for the same 20 ns (1.8 s/ns). The ring's frequency
error from the coarser step (about 0.8 % by the (w h)^2/12 estimate) is taken up by the loop as a
small shift of the control voltage; the lock figures are edge offsets and frequencies averaged over
200 ns, not the waveform's shape. KLU gave 10 % and was not taken (the kit's own set-up says it
does not work for every simulation). The start-up before release is as short as each corner's
start allows (280 ns tt, 380 ns ss_hot, 260 ns ff_cold) and the loop runs 500 ns after release.
