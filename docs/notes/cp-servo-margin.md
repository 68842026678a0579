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
or the gain levels off near one up to the mirror poles. That needed the amplifier's tails cut from
4 uA to about 1 uA. A degenerated pair at 4 uA met the margin too but moved vrep 25 mV off vs at
0.8 vdd (systematic mismatch 2.1%), as the mirrors' own offset grows as gm falls. The margin is now
above 60 deg at every vs and code at the three corners (lowest 60.8 deg, ss_hot, vs = 0.5 vdd, code 0),
and the slowest unity-gain frequency is 0.49 MHz.

**Also met.** The bias core's operating point failed at ff_cold in these decks (timestep too small in
its npn). The decks load bias_gen's other outputs with diodes like their blocks' and set a 10 Gohm
shunt on every node (the lock benches use 100 Mohm). The pulse-pair decks now use 100 Mohm too,
for the divided clock's operating point (the note on the pump bench's divided clock).
