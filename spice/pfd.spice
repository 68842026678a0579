* pfd: tri-state phase-frequency detector, two TSPC flip-flops with a short shared reset
.subckt pfd ref div en up upb dn dnb vdd vss
* input stages, skewed for the rising edge
* The first inverter switches low in the edge (strong nmos), where ref from ref_rx and div from
* divm's buffer have the same shape; the flip-flop's clock fires near the top of the edge, where
* ref's slower tail left dn 5 ps wider than up at ss_hot (R-14).
xmr1n refn ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmr1p refn ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmr2n refc refn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmr2p refc refn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmd1n divn div vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmd1p divn div vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmd2n divc divn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmd2p divc divn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* d tied high
xfu vdd refc rb qu qub vdd vss tspc_dff
xfd vdd divc rb qd qdb vdd vss tspc_dff
* reset glue, one stage
* rb = not(qu qd + not en): en low holds both flip-flops in reset, up = dn = 0 (DR-6)
xei enb en vdd vss sg13g2_inv_1
* qu qd pull-down, two stacks in opposite order
* Wide, so that the rppd and not the gates sets most of the pulse.
xmn1 rbd qu nr1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xmn2 nr1 qd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xmn3 rbd qd nr2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xmn4 nr2 qu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* enable pull-down
xmn5 rbd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* pull-up, enb in series
xmp1 pr qu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmp2 pr qd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmp3 rbd enb pr vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* rppd in the reset path, about 3.3 kohm
* Its delay moves about 1.25x over the corners against about 1.9x for the gates, so the pulse
* stays under 300 ps at ss_hot and over 150 ps at ff_cold with margin at both ends (R-14).
xr rbd rb vss rppd w=0.5u l=6u m=1 b=0
* wire load estimate, until drawn
cw rb vss 2f
* complementary drivers for the pump's switches
xou qu up upb vdd vss pfd_drv
xod qd dn dnb vdd vss pfd_drv
.ends pfd
