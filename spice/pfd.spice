* pfd: tri-state phase-frequency detector, two TSPC flip-flops with a short shared reset
.subckt pfd ref div en up upb dn dnb vdd vss
* d tied high
xfu vdd ref rb qu qub vdd vss tspc_dff
xfd vdd div rb qd qdb vdd vss tspc_dff
* reset glue, one stage
* rb = not(qu qd + not en): en low holds both flip-flops in reset, up = dn = 0 (DR-6)
xei enb en vdd vss sg13g2_inv_1
xrn rbd qu qd enb vdd vss sg13g2_a21oi_2
* rppd in the reset path, about 1.7 kohm
* It sets part of the pulse with a delay that moves about 1.25x over corners against 1.85x for
* the gates, so the pulse stays under 300 ps at ss_hot and over 150 ps at ff_cold (R-14).
xr rbd rb vss rppd w=0.5u l=3u m=1 b=0
* wire load estimate, until drawn
cw rb vss 2f
* complementary drivers for the pump's switches
xou qu up upb vdd vss pfd_drv
xod qd dn dnb vdd vss pfd_drv
.ends pfd
