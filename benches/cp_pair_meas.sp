* cp bench: the pulse pair's measures, filled into a pair run
* idle current after release, then the whole period of the first pulse pair
.meas tran q_leak integ i(vm) from={t_l1} to={t_l2}
.meas tran q_pair integ i(vm) from={t_p1} to={t_p2}
.meas tran vs_min min v(vs) from={t_rel_end} to={t_p2}
.meas tran vs_max max v(vs) from={t_rel_end} to={t_p2}
.meas tran up_w trig v(up) val={vhalf} rise=1 td={t_p1} targ v(up) val={vhalf} fall=1 td={t_p1}
.meas tran dn_w trig v(dn) val={vhalf} rise=1 td={t_p1} targ v(dn) val={vhalf} fall=1 td={t_p1}
