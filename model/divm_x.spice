* Coedra behavioural model: the TSPC /M, XSPICE digital.
*   div rises tcq after every mdiv-th (M-th) rising edge of clk and stays high hc clock cycles.
.subckt divm_x clk div mdiv=7 hc=3 tcq=60p
adiv clk div fdiv_m
.model fdiv_m d_fdiv(div_factor={mdiv} high_cycles={hc} i_count=0 rise_delay={tcq} fall_delay={tcq})
.ends divm_x
