# loop: the FVC servo was still at its rail when the loop was to be released

What failed: in the first runs of the one-run loop deck the FVC's replica servo ran free from en (as
the product runs it) while the filter was held. At 300 ns its integrator output vo sat at the rail
(1.20 V at tt, 1.13 V at ss_hot) and the replica node vr, which the servo keeps at vs, was at 0.14 V
against vs = 0.455 V at tt (0.12 V against 0.32 V at ss_hot), rising about 0.3 mV a ns. Held at such
values and released, the FVC's sink would have been far from its balance.

Cause: vr starts at 0 V, and until it nears vs the integrator's amplifier is driven to its rail and
the node charges only by the net replica current (ifvc of about 1.5 uA less the sink's pulses) into
the 3 pF replica capacitor and Cint: about 1 us. In the product the servo has that time and more
(the bias wait, band search and Kv calibration take about 7 us before preset falls).

Fix, in the bench: the deck holds vr at the held vs and vo and vsrv at a start guess from the
start, and holds the servo again at its own cycle averages once vo moves at most 0.5 mV between
windows (under 0.1 % of the sink current). The start guesses come from
the deck's own settled values at each corner.

The servo also answers every step of the held vs: vr follows vs through Cint, and a 12.7 mV step
moved vo by 98 mV at ff_cold, which then took some 300 ns to settle (time constant about 80 ns). A
first search that corrected the held voltage while the servo was free therefore never saw the servo
settle within eight windows (ss_hot and ff_cold). The same holds for vr's own hold: the free servo
keeps vr about 1 mV below vs at tt and about 3 mV below at ss_hot, and a vr held at vs itself moved
vo by 12 and 30 mV in the first window after the release of the hold.

So the deck, which now starts from the operating point with the bias already up, corrects the held
vs first with the servo held (vr's hold following vs at the servo's own offset), lets the servo
free in the first window whose drift is met, and holds it in a later window where vo has settled and
the drift is still met (the start's note has the steps, the runtime note the times).
