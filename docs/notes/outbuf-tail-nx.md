# outbuf: a single Nx=24 tail device stopped the transient

What failed: the first outbuf had one npn13G2 with Nx=24 as its 2.4 mA tail; every corner stopped
at about 0.1 ns with "Timestep too small ... trouble with ...xqot".

Cause: the kit's npn13G2 puts Csub = 23 fF - 1.5 fF x Nx between its internal substrate node and
the substrate pin; above Nx = 15 that capacitance is negative. (Also measured: the mirror ratio from
an Nx=1 diode grows faster than Nx, 1.09x at Nx=4 and 1.18x at Nx=8, at Vce = 1.5 V.)

Fix: the tail is six Nx=4 devices in parallel, as are all other mirror outputs kept at Nx <= 6.
Swing, edges and power are measured, not taken from the ratio.
