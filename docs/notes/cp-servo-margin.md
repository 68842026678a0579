# cp: the replica servo had no phase margin

**What failed.** The first loop-gain run of the pump's replica servo (the amplifier that holds the
replica node vrep at vs through vbpr) gave a negative phase margin at most points: -58 deg at
vs = 0.5 vdd and code 16, -107 deg at code 0, and only 51 to 75 deg at code 31 with vs at 0.2 or
0.8 vdd (tt). The loop gain was about 3300 at low frequency and still about 30 at 10 MHz, where the
amplifier's mirrors and the replica node add their poles.

**Cause.** The 2 pF cap on vbpr was a shunt to vdd. The replica node, between MPR's drain and a
cascoded sink, is a second high-impedance node, so the loop had two low poles. The gain from vbpr to
vrep is gm times the node's resistance, which is largest at low current and with vs mid-range.

**Fix.** The cap moved across MPR as a Miller cap (vbpr to nrp, 3 pF) with a 15 kohm rppd zero
resistor, which splits the two poles. The resistor must stay above 1/gm of MPR at code 0, or a
right-half-plane zero returns there, and the amplifier's gm times the resistor must stay under one,
or the gain levels off near one up to the mirror poles. That needed the amplifier's tails cut from 4
uA to about 1 uA. A degenerated pair at 4 uA met the margin too but moved vrep 25 mV off vs at 0.8
vdd (systematic mismatch 2.1%), as the mirrors' own offset grows as gm falls. The margin is now
above 60 deg at every vs and code at the three corners (lowest 60.8 deg, ss_hot, vs = 0.5 vdd, code
0), and the slowest unity-gain frequency is 0.49 MHz.

**The amplifier opened at its output.** The design review counts the amplifier on the up source's
gate as a loop of its own. In this pump it is the servo amplifier itself: vbpr drives the replica
MPR and the up source MPS. The cp bench's gate deck opens vbpr between the amplifier's output
devices (MAP3, MAN5, MAN8, MAP9) and the gates and CC that they drive, with up held on into vs on a
3 pF cmim like the filter's sampling cap (held at its level through 1 MH) and dn idle. Besides the
replica's path this loop holds the main source's: vbpr moves Iup, Iup moves vs on Cs, and vs is the
amplifier's other input. That path is positive feedback and integrates on Cs, so below a few kHz it
outweighs the replica's at every point, and the loop gain there is negative and well above one.
It is the up source's output conductance with the servo closed. The servo makes Iup follow the
sink's current, which rises with vs, so Iup rises by 3.5 to 10.6 uS over 0.2 to 0.8 vdd at code 16
(icp_up_ua_vs20 and icp_up_ua_vs80 at ff_cold and ss_hot), and vs alone on Cs would run away with a
time constant of 0.3 to 0.9 us. A pump phase lasts a few hundred ps in lock and at most one
reference period, and the filter's transfer resets vs every cycle, so this changes the charge by
well under 1 % and does not ring. We read this loop's margin at its highest crossing as the loop
gain's distance from -1 there (180 deg less the magnitude of the phase), which is what sets ringing.
At commit 8f162c8 it is at least 65.3, 47.7 and 46.9 deg at tt, ss_hot and ff_cold (gate_pm_deg),
each lowest at 0.8 vdd (codes 31, 16 and 31, crossings at 0.16, 0.04 and 2.9 MHz), where MPS and MPR
are in triode and the replica's path is weakest, and at least 101 deg at 0.2 and 0.5 vdd. In the
Nyquist sense the loop has one slow real pole in the right half plane, the runaway above, so the
45 deg row holds for this loop at its crossing only.

**Also met.** The bias core's operating point failed at ff_cold in these decks (timestep too small
in its npn). The decks load bias_gen's other outputs with diodes like their blocks' and set a 10
Gohm shunt on every node (the lock benches use 100 Mohm). The pulse-pair decks now use 100 Mohm too,
for the divided clock's operating point (the note on the pump bench's divided clock).
