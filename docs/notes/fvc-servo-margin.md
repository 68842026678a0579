# fvc: the replica servo's loop margin

The servo is an integrator closed once a reference period. The replica's net charge lands on Cint
through the amplifier that holds vr at vs, vo sets MPC's share of the sinks' gate vsrv, and vsrv
sets the charge that the replica's sink takes in its next pulse. It had only recovery times as
figures, and an earlier cut rang at ss_hot with a period of about 300 ns (notes: fvc servo and
the 64-cycle servo wait), so the fvc bench now opens it and checks at least 45 degrees, as for the
pump's inner loops.

## How it is measured

The loop is opened at MPC's gate, between vo and the device it drives, with Middlebrook's double
injection as in the pump's servo decks (benches/fvc_servo.sp). The deck holds vs with a source,
as the filter's transfer resets vs every cycle, and it holds both one-shots inside their pulse, so
the sinks are on and the small-signal loop is that of a pulse.

The sink is on for only a fraction d of each period, and the loop gain is read as its average.
The bench first holds vsrv and vr at the values of its own run-high case and reads d as the
replica source's current over the sink's. With the sinks on, the deck then adds (1/d - 1) times the
source's current into vr, which puts vsrv at the lock's balance. The measured loop gain is scaled
by d and delayed by half a period. A charge taken once a period turns the integrator k/s into the
sampled k/(z - 1), which is the same magnitude with that delay, and the crossings lie under a fiftieth
of fref, so the aliases of the pulse train are far down.

d from the currents is 0.235 at tt, where tpi/Tref is 0.278. The sink's current moves from the
keep-alive switch to MNW at each edge of the pulse, so the charge that it takes is less than the
pulse's current times its width at half swing.

## Results

`python3 benches/fvc.py --corner C` at commit 28864ca (ff_cold at baeb1ef, with the same bench):

| Corner | servo_pm_deg at 0.2, 0.5, 0.8 vdd | worst | its crossing, MHz | servo_duty |
|---|---|---|---|---|
| tt | 66.1, 64.3, 65.9 | 64.3 | 2.53 | 0.2352 |
| ss_hot | 69.9, 60.9, 72.6 | 60.9 | 2.06 | 0.2789 |
| ff_cold | 68.1, 67.8, 65.0 | 65.0 | 1.98 | 0.199 |

The crossing is lowest at 0.8 vdd (1.31, 0.90 and 1.98 MHz). Below 90 degrees the margin goes to the
lags inside the loop (vsrv on MNC and the three sinks' gates, the amplifier that holds vr) and to
the half-period delay, 3.7 degrees at 2.5 MHz. The lowest, 60.9 degrees, is at ss_hot and mid
range, with no capacitor on vsrv; the earlier cut that rang had 0.5 pF there.

Not covered: vs on the filter's capacitors instead of a source. The servo then moves vs through
Cint's coupling (notes: fvc servo and the 64-cycle servo wait), a slower mode that shows as the
settling tail of the run-high case, not as ringing.
