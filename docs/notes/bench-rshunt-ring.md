# Ring decks: node shunts at 1 Tohm

What failed: the 100 Mohm node shunts (rshunt=1e8) lifted the ring's tail base line by 7 to 9 mV,
3 to 4% of tail current, in every deck that holds the ring (vco-ring-tail-bias-noise.md).

Fix: the tuning and vco_noise decks (tuning.sp, vco_noise.sp, vco_noise_osc.sp) use rshunt=1e12,
as the preset leak deck does. All of them converge. One oscillator deck of vco_noise at ss_hot
(band 16) now needs the bench's finer-step rerun after the HBT's self-heating NaN.

What it moved: at ss_hot, -40 C (`python3 benches/tuning.py --corner ss_hot --temp -40`,
commit e5b4c2a) the band rows need 1.3 to 1.9 points more control (53.4, 56.9, 54.5 and 56.3%).
The band chosen at -40 C and run at 105 C lands at 85.19% instead of 84.08%
(drift_vc_3g5_pct), so the shunts were not behind the miss and hid about 1.1 points of it. At tt
the vco_noise lock point moved from band 23 at 0.724 V to band 24 at 0.500 V.

Not changed: step_fit.sp stays at 1e8. With 1e9, 1e10 or 1e12 its operating point fails, through
gmin and source stepping, with the kit's HBT self-heating NaN in bias_gen's Q1 (tt, the fit run at
0.6996 V). Raising itl1, gminsteps and srcsteps, or setting gmin=1e-10, did not help.

The whole-loop deck (loop.sp) stays at 1e8 for the same reason: its operating point at tt fails
at 1e10, 1e11 and 1e12, with gminsteps=200, with noopiter, with source stepping alone, and with
itl1=1000 (trouble with bias_gen's xq1 at the initial time point). Its divider's TSPC nodes have
no other DC path. In the loop the lift only moves the held control voltage, which the deck finds
itself, so the lock figures do not carry it; the band rows and Case 1 come from the tuning bench,
which now runs at 1e12.
