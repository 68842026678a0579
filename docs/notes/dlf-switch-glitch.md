# dlf: switch-edge glitches on vctrl

What failed: with strong phase drivers (pt 6u/12u, two inverters in series) vctrl showed glitches of
about 9 to 15 mV at each pt edge and the reference-frequency component of vctrl in steady state was
1.1 mV at tt (preset bench, fund_uv), against about 0.3 mV for a -57 dBc share at 3.5 GHz.

Cause: the half-size dummies release their channel charge early in a gate edge (they turn off near
the start of the swing) while the main nmos and pmos form theirs late (they turn on near the end);
over an edge the charge balances, but in time it does not, and a fast edge makes a tall glitch. The
skew between xb and xn of a two-inverter chain added to it.

Fix: xb = inv(x) and xn = inv(small inv(x)), two equal drivers with one small inverter of skew, and
slow edges (pt driver 1u/2u): fund_uv 280 (tt), 324 (ss_hot), 216 (ff_cold); the levels between
edges stay within 0.3 mV. The cost is settling (see the note on the dlf's proportional step).
