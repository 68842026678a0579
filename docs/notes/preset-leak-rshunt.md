# preset: leakage read from the simulator's shunt

What failed: the preset bench's leakage deck gave leak_na = 18.1 at tt and 14.46 at ss_hot
(python3 benches/preset.py, against at most 10 nA). The figure fell from tt to ss_hot, which
junction and channel leakage do not do at 105 C.

Cause: the deck ran with rshunt=1e8, a 100 Mohm resistor from every node to ground. On a hold
node at 0.8 vdd that alone draws about 10 nA, the size of the limit, so the figure measured the
simulator's option more than the switches.

Fix: the leakage deck uses rshunt=1e12, 1 pA a volt, still a path for nodes the switches leave
floating at the operating point.
With it leak_na is 0.39 nA at tt and 1.08 nA at ff_cold (the whole bench), and 4.02 nA at
ss_hot from the leakage deck alone.
