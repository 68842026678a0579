* Coedra behavioural model: one CML /2 stage, XSPICE digital.
*   a toggle flip-flop: q changes tcq after each rising edge of clk.
*   (d_dff: clock-to-q is clk_delay plus rise_delay or fall_delay.)
.subckt div2_x clk q tcq=15p
aff qb clk NULL NULL q qb ff_div2
.model ff_div2 d_dff(clk_delay={tcq-1p} rise_delay=1p fall_delay=1p ic=0)
.ends div2_x
