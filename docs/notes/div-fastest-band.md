# div: the chain on the ring's fastest band at both temperature ends

What failed, with the ring on band 31 at vctrl = vdd driving the whole chain (M written 7, 6, 5,
4 in one run, biases from bias_gen):

| Corner | Temperature | Ring | Divides | cml2cmos duty |
|---|---|---|---|---|
| tt | -40 C | 8.43 GHz | every stage, every M | 50.52 % |
| tt | 105 C | 7.32 GHz | every stage, every M | 50.06 % |
| ss_hot | -40 C | 7.29 GHz | every stage, every M | 55.01 % |
| ss_hot | 105 C | 6.27 GHz | every stage, every M | 49.55 % |
| ff_cold | -40 C | 9.81 GHz | every stage, every M | 50.13 % |
| ff_cold | 105 C | no operating point | | |

1. At ss_hot and -40 C cml2cmos's output is high 55.01 % of the time, just outside 45..55 %. Its
   input there is the second divider's output at 1.82 GHz, and the slow MOS at 1.14 V and -40 C
   leave the inverters the least overdrive of any case run. Cause not yet measured (the replica's
   trip point against the first inverter's, or the stages not reaching the rails).
2. At ff_cold and 105 C the chain's deck finds no operating point: dynamic and true gmin stepping
   and source stepping fail, and the transient's own start stops on "timestep too small" in
   bias_gen's xq1. The oscillator alone at the same corner and temperature converges. With the
   shunt to ground at 10 Mohm instead of 100 Mohm the operating point converges, but that shunt
   droops the TSPC's dynamic nodes by about 7 % on the longest hold at this rate, so it is not
   taken; a nodeset on bias_gen's core alone does not help.

Fix, pending: for 1, cml2cmos measured at ss_hot, -40 C from this drive and resized; for 2, a
start state for the TSPC nodes (a nodeset from the 10 Mohm solution) so that the deck keeps its
100 Mohm shunt.
