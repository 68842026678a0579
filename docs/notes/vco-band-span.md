# vco_ring: band span lost to the bank's off-capacitance

What failed: the first band plan (four CML stages, each bank capacitor switched to vss by a thin
nmos, wire loads sized for 0.6 of bare speed at band 31) could not reach both ends of the band plan
(architecture, section 4: band 31 at least 5.2 GHz and band 0 at most 1.36 GHz at tt, mid control).
With an off-capacitance of about 0.1..0.17 of on, the off-capacitors slow band 31, the wire load
grows with them (it is sized against the bare speed), and the largest span the bank can give tends
to 1 + (1 - r) / (1.67 r): 4.4 at r = 0.15, with band 31 then near 3 GHz.

Cause: each bit's switch to vss carries the full capacitor current, so it must be wide, and its
drain junction sets the off-capacitance.

Fix: three stages instead of four (a third less delay a cycle, same stage), and a differential bank:
each bit is a cap_cmim on each output and one thin nmos between the two bottom plates, which sees
the two capacitors in series, so it is half as wide for the same time constant and adds half the
parasitic. Minimum pull-downs hold the bottom plates at 0 V when on. Measured at tt (tuning bench):
band 31 at vdd/2 6.10 GHz, band 0 1.27 GHz, top step 10%.
