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
start allows (280 ns tt, 380 ns ss_hot, 260 ns ff_cold) and the loop runs 300 ns after release
(the lock figures are read over its last 200 ns). In the first sign-off run a 500 ns loop run took
82 minutes at tt (pre-runs included) on a loaded machine: CI would have passed its 120 minutes.

Open point seen in the first sign-off run: with the control voltage held at the tuning bench's
figure for 3.5 GHz, the open-loop pre-run of the whole loop's ring and dividers ran fast: divided
clock 129.0 MHz at tt (band 24, 0.536 V), 130.5 MHz at ss_hot (band 27, 0.446 V) and 126.8 MHz at
ff_cold (band 20, 0.570 V), 1.4 to 4.4 % above the tuning bench at the same band and voltage. The
bench now corrects the held voltage by that error through the tuning bench's Kv before the loop
run (tt: 0.448 V gave 124.7 MHz). The time step is not the cause: the same open-loop deck at tt
gave 129.33 MHz with a 5 ps maximum step and 129.05 MHz with 15 ps (300 ns runs, /tmp decks by
hand). bias_gen's i_ring is 99.96 uA at tt, within 0.1 % of the tuning bench's ideal source, so not
that either. Still to check: the ring's HBTs carry the kit's self-heating, whose thermal node settles
over a time far longer than the tuning bench's few nanoseconds of oscillation but within the
loop's 300 ns start; and the start-up path of the loop (vco_ctl fed through pll_core). Until then
the band rows are read from a short run and may sit a few percent slow of the settled ring; to be
settled before the band plan is re-centred on the drawn ring.
