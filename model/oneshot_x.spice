* Coedra behavioural model: the FVC's one-shot, XSPICE digital.
*   fs = div AND NOT (div delayed by tpi): high for tpi after each rising edge of div.
.subckt oneshot_x div fs tpi=2n tg=20p
adl div dd dly_os
.model dly_os d_buffer(rise_delay={tpi} fall_delay={tg})
aand [div ~dd] fs and_os
.model and_os d_and(rise_delay={tg} fall_delay={tg})
.ends oneshot_x
