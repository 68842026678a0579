# div: cml2cmos lost its duty (and then edges) above 2 GHz at ss_hot

What failed: with the first sizes (first inverter 0.5/1 um, second 0.5/1, third 1.5/3, 50 kohm
bias) a 2.19 GHz CML input at ss_hot gave a CMOS duty of 4..16 % and divm missed edges; a square
input starting at one rail took over 15 ns before the output toggled at all.

Cause: at 1.14 V and 105 C the inverters biased at their trip point have little overdrive; each
stage's output did not reach the rails, so each stage moved the duty by its own trip point, and the
errors added. Making the second stage larger (fan-out 2 from the first) made it worse. The 50 kohm
x 100 fF coupling (5 ns) also kept the start-up offset of a rail-started input for about 15 ns.

Fix: first inverter 2/4 um, second 1/2 um (fan-out 1/2 from the first), output 2/4 um, bias
20 kohm (2 ns). At ss_hot, 2.19 GHz, the duty is 49 % after 14 ns from a rail start; 1.75 GHz
(the rate required at ss_hot) 49.4 %.

A second duty error: with the replica at a quarter of the first inverter's size (same ratio) the
chain's duty was 47 % at tt and 46 % at ss_hot, against 50 % with a sine straight into cml2cmos.
Cause: the narrow replica's threshold differs from the 2 um inverter's, so vb sat some tens of mV
off the inverter's trip point. Fix: the replica is the same size as the first inverter.
