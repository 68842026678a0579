# div: the divider chain's transient stopped (timestep too small) with the HBT's self-heating on

What failed: the first divider-chain runs (cml_div2 -> cml_div2 -> cml2cmos -> divm, 1.5 GHz sine
input) stopped with "Timestep too small ... trouble with ...npn13g2_nx_vbic-instance", after the note
"The temperature limiting function received NaN", at 1..56 ns depending on options. The 8.5 GHz run
passed. Relaxed tolerances, gear, more Newton iterations and a larger gmin did not help.

Cause: the kit's npn13G2 carries VBIC self-heating (selft = 1, internal thermal node). With it on,
ngspice's Newton loses the thermal node on slow edges. With self-heating off the same deck runs.
A second, separate cause: with self-heating off, 20 ps maximum steps still lost a bias diode on a
0.4 GHz input; 10 ps steps ran.

Fix: cml_div2 and outbuf use the kit's 5-terminal npn13G2_5t with its thermal node T on vss
(self-heating off; at 0.1..0.8 mA and Vce under 1.6 V a device rises a few K). benches/divider.py
limits the step to the smaller of 1/50 of an input cycle and 10 ps. When the dividers are drawn and
extracted, check once with self-heating on at a fast rate, where it runs.
