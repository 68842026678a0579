* pll_core: every analog block of Coedra, one instance each (architecture section 2).
* A hand-written level: it instantiates the leaf cells (netlist/) and the levels pfd and divm
* (spice/); the logic drives the control pins and is clocked by the same ref and div.
*
*   ref_in -> ref_rx -> ref --+-> pfd --up/dn--> cp --vs--> dlf --vctrl--> vco_ctl --tune--> vco_ring
*   div ----------------------+   dlf_phase: pt p1 p2        fvc sinks into vs     outp/outn --+--> outbuf
*   div <- divm (/M) <- cml2cmos <- cml_div2 <- cml_div2 <-------------------------------------+
*
* Gating (DR-6, R-1, R-11): the detector and the FVC's main source and sink run only while run is
* high and preset low, so neither fights the preset buffer; the FVC's replica and servo run from en.
* Kit standard cells make that slow static gate.
.subckt pll_core ref_in ref clk_p clk_n m1 m0 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1
+ trim0 preset run vsel1 vsel0 en div up dn vdd vcc vss
* loop run = run and not preset
xrunb runb run vdd vss sg13g2_inv_1
xrun_loop run_loop preset runb vdd vss sg13g2_nor2_1
* reference path
xrx ref_in ref vdd vss ref_rx
xpfd ref div run_loop up upb dn dnb vdd vss pfd
xph ref div up dn pt p1 p2 vdd vss dlf_phase
* pump, converter and filter
xcp up upb dn dnb vs icp_ref trim4 trim3 trim2 trim1 trim0 ifvc vdd vss cp
xfvc div ref ifvc en run_loop vs vdd vss fvc
xdlf vs vctrl pt p1 p2 preset vpre vdd vss dlf
* bias: i_div (200 uA) feeds both CML dividers' ibias pins; their matched npn diodes share it
xbias en vsel1 vsel0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc vss bias_gen
* oscillator and output
xctl vctrl tune i_ctl enhb vdd vcc vss vco_ctl
xring tune band4 band3 band2 band1 band0 outp outn i_ring enhb vcc vss vco_ring
xbuf outp outn clk_p clk_n i_buf vcc vss outbuf
* feedback divider: /2, /2, CML to CMOS, /M
xd1 outp outn d1p d1n i_div vcc vss cml_div2
xd2 d1p d1n d2p d2n i_div vcc vss cml_div2
xc2c d2p d2n ck4 vcc vdd vss cml2cmos
xdivm ck4 m1 m0 div vdd vss divm
.ends pll_core
