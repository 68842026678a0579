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

Tried for 2 on the deck at ff_cold and 105 C, after the 10 Mohm operating point (3.4 s):

| Start | Operating point at 100 Mohm | Ring over the first 12 ns |
|---|---|---|
| none | fails after 114 s | |
| .nodeset of every node at its 10 Mohm value | fails after 122 s | |
| .ic of every node at its 10 Mohm value | converges | 8.625 GHz rising to 8.654 GHz |
| .ic of divm's nodes alone at their 10 Mohm value | converges by dynamic gmin stepping, 6.6 s with a 20 ps transient | 8.696 to 8.698 GHz |

Cause of 2: divm's floating TSPC nodes. Held at a converged state, the rest of the deck solves at
100 Mohm. Holding every node also held bias nodes at their 10 Mohm droop, and the ring then ran
up to 0.8 % slow while they recovered over tens of ns, so that start is not taken.

Fix for 2: the bench first runs the same deck for its operating point alone with a 10 Mohm shunt,
then holds divm's nodes at that solution by .ic in the transient with the 100 Mohm shunt. The
hold ends at the first time step, 3 ns before anything is counted. Item 1 stays open. In the
runs below the duty at ss_hot and -40 C is 53.82 %, inside its limit by 1.18 %.

With that start, every corner and temperature divides (python3 benches/divider.py --corner C):

| Corner | Temperature | Oscillator alone | Ring in the chain | Divides | cml2cmos duty |
|---|---|---|---|---|---|
| tt | -40 C | 7.964 GHz | 7.954 GHz | every stage, every M | 50.24 % |
| tt | 105 C | 7.147 GHz | 7.135 GHz | every stage, every M | 49.85 % |
| ss_hot | -40 C | 6.651 GHz | 6.64 GHz | every stage, every M | 53.82 % |
| ss_hot | 105 C | 5.954 GHz | 5.941 GHz | every stage, every M | 49.60 % |
| ff_cold | -40 C | 9.674 GHz | 9.667 GHz | every stage, every M | 50.00 % |
| ff_cold | 105 C | 8.708 GHz | 8.699 GHz | every stage, every M | 49.58 % |

The largest Vce of the CML dividers is 1.436 V at tt, 1.306 V at ss_hot and 1.565 V at ff_cold
(at 105 C), 35 mV under the kit's 1.6 V.
