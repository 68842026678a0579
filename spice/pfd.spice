* pfd: tri-state phase-frequency detector of two TSPC flip-flops (d = vdd) with a delayed reset.
* Ports: ref div en up upb dn dnb vdd vss. en low holds both flip-flops in reset: up = dn = 0,
* upb = dnb = 1 (preset, design-review finding DR-6).
* Needs the leaf cells tspc_dff and pfd_drv, and the kit's sg13g2_stdcell SPICE for the reset glue
* (nand2, and2): that path only sets the pulse width in lock, it is not a timing edge.
.subckt pfd ref div en up upb dn dnb vdd vss
* the two flip-flops share one reset net rb, so up and dn end together (mismatch only from clk-to-q)
xfu vdd ref rb qu qub vdd vss tspc_dff
xfd vdd div rb qd qdb vdd vss tspc_dff
* reset: rn low once both are set, then and2 with en. The delay is the path's own: nand2, and2,
* the flip-flop's reset inverter, its y node, qb, q and pfd_drv. Pulses in lock are 241 ps wide at
* ff_cold, 332 ps at tt, 470 ps at ss_hot (no dead zone: at least 150 ps). A kit delay gate
* in this path made them 430 ps at tt and was taken out: width costs pump noise and mismatch offset.
xrn rn qu qd vdd vss sg13g2_nand2_1
xen rb rn en vdd vss sg13g2_and2_1
* complementary drivers for the pump's switches: up/upb and dn/dnb cross within a few ps
xou qu up upb vdd vss pfd_drv
xod qd dn dnb vdd vss pfd_drv
.ends pfd
