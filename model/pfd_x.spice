* Coedra behavioural model: the phase-frequency detector, XSPICE digital.
*   up rises tck after ref, dn tck + tskew after div; once both are high, the reset (an AND and an OR,
*   trst in all) clears them after tck: each pulse is at least tck + trst + tck wide in lock.
*   en low holds the reset on, so up and dn stay off (preset, DR-6).
* Ports are digital nodes: ref div en up dn.
.subckt pfd_x ref div en up dn tck=60p trst=150p tg=20p tskew=0
apu one pu_pfd
.model pu_pfd d_pullup(load=0)
aup one ref NULL rst up NULL ff_pfd
adn one div NULL rst dn NULL ff_pfd_div
.model ff_pfd d_dff(clk_delay={tck-1p} set_delay={tck-1p} reset_delay={tck-1p} rise_delay=1p fall_delay=1p ic=0)
* div's path: its edge's shape against the detector's inputs, and dn's reset against up's
.model ff_pfd_div d_dff(clk_delay={tck+tskew-1p} set_delay={tck-1p} reset_delay={tck-1p} rise_delay=1p fall_delay=1p ic=0)
aboth [up dn] both and_pfd
.model and_pfd d_and(rise_delay={trst-tg} fall_delay={tg})
arst [both ~en] rst or_pfd
.model or_pfd d_or(rise_delay={tg} fall_delay={tg})
.ends pfd_x
